* ---- point @ID@: @WHAT@
@ALTER@
reset
tran @TSTEP@ @TSTOP@ 0 @TMAX@
@MEAS@
echo "EPRIC @ID@ @VALUES@"
destroy all
