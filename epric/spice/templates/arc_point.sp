* ---- point @ID@: input transition @SLEW@ s, load @CL@ F
alterparam slew=@SLEW@
alterparam th=@TH@
alterparam cl=@CL@
@KALTER@
reset
tran @TSTEP@ @TSTOP@ 0 @TMAX@
let d1=-1
let s1=-1
let d2=-1
let s2=-1
let v1=-1
let v2=-1
meas tran d1 trig v(@PIN@) val=@VMID@ rise=1 targ v(@OUT@) val=@VMID@ @E1@=1
meas tran s1 trig v(@OUT@) val=@VS1A@ @E1@=1 targ v(@OUT@) val=@VS1B@ @E1@=1
meas tran d2 trig v(@PIN@) val=@VMID@ fall=1 targ v(@OUT@) val=@VMID@ td=@T2@ @E2@=1
meas tran s2 trig v(@OUT@) val=@VS2A@ td=@T2@ @E2@=1 targ v(@OUT@) val=@VS2B@ td=@T2@ @E2@=1
meas tran v1 find v(@OUT@) at=@T2@
meas tran v2 find v(@OUT@) at=@TEND@
echo "EPRIC @ID@ $&d1 $&s1 $&d2 $&s2 $&v1 $&v2"
