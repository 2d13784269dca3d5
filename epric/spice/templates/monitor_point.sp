* ---- point @ID@: vdd @VDD@ V, dVthp @DVP@ V, dVthn @DVN@ V, dL @DL@ m
alterparam vdd=@VDD@
alterparam dvp=@DVP@
alterparam dvn=@DVN@
alterparam dl=@DL@
reset
tran @TSTEP@ @TSTOP@ 0 @TMAX@
let t1=-1
let t2=-1
let vmin=-1
let vmax=-1
meas tran t1 when v(@PROBE@)=@VMID@ rise=@K1@
meas tran t2 when v(@PROBE@)=@VMID@ rise=@K2@
meas tran vmin min v(@PROBE@) from=@TWIN@ to=@TSTOP@
meas tran vmax max v(@PROBE@) from=@TWIN@ to=@TSTOP@
echo "EPRIC @ID@ $&t1 $&t2 $&vmin $&vmax"
