* ---- point @ID@: dVthp @DVP@ V, dVthn @DVN@ V, dL @DL@ m
alterparam dvp=@DVP@
alterparam dvn=@DVN@
alterparam dl=@DL@
reset
dc vgn 0 @VDD@ @STEP@
let epm_vt=-1
let epm_id=-1
let epm_ia=-i(vdn)
meas dc epm_vt when epm_ia=@ICN@
let epm_id=epm_ia[length(epm_ia)-1]
echo "EPRIC @ID@n $&epm_vt $&epm_id"
dc vgp 0 -@VDD@ -@STEP@
let epm_vt=-1
let epm_id=-1
let epm_ia=i(vdp)
meas dc epm_vt when epm_ia=@ICP@
let epm_id=epm_ia[length(epm_ia)-1]
echo "EPRIC @ID@p $&epm_vt $&epm_id"
