* ---- point @ID@: vdd @VDD@ V, dVthp @DVP@ V, dVthn @DVN@ V, dL @DL@ m
alterparam vdd=@VDD@
alterparam dvp=@DVP@
alterparam dvn=@DVN@
alterparam dl=@DL@
reset
tran @TSTEP@ @TSTOP@ 0 @TMAX@
let epm_t1=-1
let epm_t2=-1
let epm_vmin=-1
let epm_vmax=-1
meas tran epm_t1 when v(@PROBE@)=@VMID@ rise=@K1@
meas tran epm_t2 when v(@PROBE@)=@VMID@ rise=@K2@
meas tran epm_vmin min v(@PROBE@) from=@TWIN@ to=@TSTOP@
meas tran epm_vmax max v(@PROBE@) from=@TWIN@ to=@TSTOP@
echo "EPRIC @ID@ $&epm_t1 $&epm_t2 $&epm_vmin $&epm_vmax"
