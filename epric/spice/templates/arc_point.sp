* ---- point @ID@: input transition @SLEW@ s, load @CL@ F
alter @cl[capacitance] = @CL@
alter @vin[pwl] = [ @PWL@ ]
tran @TSTEP@ @TSTOP@ 0 @TMAX@
let epm_d1=-1
let epm_s1=-1
let epm_d2=-1
let epm_s2=-1
let epm_v1=-1
let epm_v2=-1
let epm_qd1=-1
let epm_qs1=-1
let epm_ql1=-1
let epm_qd2=-1
let epm_qs2=-1
let epm_ql2=-1
meas tran epm_d1 trig v(@PIN@) val=@VMID@ rise=1 targ v(@OUT@) val=@VMID@ @E1@=1
meas tran epm_s1 trig v(@OUT@) val=@VS1A@ @E1@=1 targ v(@OUT@) val=@VS1B@ @E1@=1
meas tran epm_d2 trig v(@PIN@) val=@VMID@ fall=1 targ v(@OUT@) val=@VMID@ td=@T2@ @E2@=1
meas tran epm_s2 trig v(@OUT@) val=@VS2A@ td=@T2@ @E2@=1 targ v(@OUT@) val=@VS2B@ td=@T2@ @E2@=1
meas tran epm_v1 find v(@OUT@) at=@T2@
meas tran epm_v2 find v(@OUT@) at=@TEND@
meas tran epm_qd1 integ i(Vdd) from=0 to=@T2@
meas tran epm_qs1 integ i(Vss) from=0 to=@T2@
meas tran epm_ql1 integ i(Vload) from=0 to=@T2@
meas tran epm_qd2 integ i(Vdd) from=@T2@ to=@TEND@
meas tran epm_qs2 integ i(Vss) from=@T2@ to=@TEND@
meas tran epm_ql2 integ i(Vload) from=@T2@ to=@TEND@
echo "EPRIC @ID@ $&epm_d1 $&epm_s1 $&epm_d2 $&epm_s2 $&epm_v1 $&epm_v2 $&epm_qd1 $&epm_qs1 $&epm_ql1 $&epm_qd2 $&epm_qs2 $&epm_ql2"
