* ---- point @ID@: side inputs @STATE@, input transition @SLEW@ s
@SALTER@
alterparam slew=@SLEW@
alterparam th=@TH@
@KALTER@
reset
tran @TSTEP@ @TSTOP@ 0 @TMAX@
let epm_v1=-1
let epm_v2=-1
let epm_qd1=-1
let epm_qs1=-1
let epm_ql1=-1
let epm_qd2=-1
let epm_qs2=-1
let epm_ql2=-1
meas tran epm_v1 find v(@OUT@) at=@T2@
meas tran epm_v2 find v(@OUT@) at=@TEND@
meas tran epm_qd1 integ i(Vdd) from=0 to=@T2@
meas tran epm_qs1 integ i(Vss) from=0 to=@T2@
meas tran epm_ql1 integ i(Vload) from=0 to=@T2@
meas tran epm_qd2 integ i(Vdd) from=@T2@ to=@TEND@
meas tran epm_qs2 integ i(Vss) from=@T2@ to=@TEND@
meas tran epm_ql2 integ i(Vload) from=@T2@ to=@TEND@
echo "EPRIC @ID@ $&epm_v1 $&epm_v2 $&epm_qd1 $&epm_qs1 $&epm_ql1 $&epm_qd2 $&epm_qs2 $&epm_ql2"
