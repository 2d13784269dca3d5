* ---- sample @SEED@
setseed @SEED@
reset
tran @TSTEP@ @TSTOP@ 0 @TMAX@
let epm_dr=-1
let epm_df=-1
let epm_vm=-1
let epm_ve=-1
meas tran epm_dr trig v(@IN@) val=@VMID@ rise=1 targ v(@OUT@) val=@VMID@ cross=1
meas tran epm_df trig v(@IN@) val=@VMID@ fall=1 targ v(@OUT@) val=@VMID@ cross=2
meas tran epm_vm find v(@OUT@) at=@THOLD@
meas tran epm_ve find v(@OUT@) at=@TSTOP@
* each stage of the path, rise launch (first 50 % crossing of its input net to that of its output net)
@STAGES@
echo "EPRIC s@SEED@ $&epm_dr $&epm_df $&epm_vm $&epm_ve @STAGE_ECHO@"
