* ---- point @ID@: input transition @SLEW@ s, load @CL@ F
@ALTER@
tran @TSTEP@ @TSTOP@ 0 @TMAX@
let epm_d=-1
let epm_s=-1
let epm_v=-1
let epm_i0=-1
let epm_qd=-1
let epm_qs=-1
let epm_ql=-1
@MEAS@
echo "EPRIC @ID@ $&epm_d $&epm_s $&epm_v $&epm_i0 $&epm_qd $&epm_qs $&epm_ql"
