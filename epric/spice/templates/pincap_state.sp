* ---- side-input state @ID@: @STATE@
@SALTER@
tran @TSTEP@ @TSTOP@ 0 @TMAX@
let epm_qr=-1
let epm_qf=-1
meas tran epm_qr integ i(Vin) from=@T0@ to=@T1@
meas tran epm_qf integ i(Vin) from=@T2@ to=@T3@
echo "EPRIC @ID@ $&epm_qr $&epm_qf"
