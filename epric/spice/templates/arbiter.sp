* epric arbiter: @CELL@ input @PIN@ (side inputs: @STATE@) @EDGE@, load @CL@ F, corner @CORNER@
*
* Independent of both characterisers: the input of the cell is driven by @DRIVE_NOTE@;
* every point of the .control loop below is one value of the extra capacitance cx on the input
* net, so that the input's measured 20-80 % transition can be brought onto the table's index_1.
* Delay 50 % (the input net as it really moves) -> 50 % output; output transition 20-80 %,
* found with WHEN/CROSS so that the output's direction is measured, not assumed.
*
* Run by hand:  PDK_ROOT=/opt/pdk PDK=ihp-sg13g2 ngspice -b thisfile.sp
* (with the kit's .spiceinit copied beside it).

.lib cornerMOSlv.lib @SECTION@
.include @NETLIST@
.temp @TEMP@
.param vdd=@VDD@ cx=0 cl=@CL@
.option method=gear reltol=1e-4

Vdd VDD 0 {vdd}
Vss VSS 0 0
@DRIVE@
Cx @PIN@ 0 {cx}
@SIDE@
Xdut @PORTS@ @CELL@
Cl @OUT@ 0 {cl}

.control
set noaskquit
foreach cxv @CXS@
  alterparam cx=$cxv
  reset
  tran 0.2p @TSTOP@ 0 @TMAX@
  let epm_ti=-1
  let epm_d=-1
  let epm_olo=-1
  let epm_ohi=-1
  let epm_v0=-1
  let epm_v1=-1
  meas tran epm_ti trig v(@PIN@) val=@IA@ @EDGE@=1 targ v(@PIN@) val=@IB@ @EDGE@=1
  meas tran epm_d trig v(@PIN@) val=@VMID@ @EDGE@=1 targ v(@OUT@) val=@VMID@ cross=1
  meas tran epm_olo when v(@OUT@)=@VLO@ cross=1
  meas tran epm_ohi when v(@OUT@)=@VHI@ cross=1
  meas tran epm_v0 find v(@OUT@) at=@TPRE@
  meas tran epm_v1 find v(@OUT@) at=@TEND@
  echo "EPRIC $cxv $&epm_ti $&epm_d $&epm_olo $&epm_ohi $&epm_v0 $&epm_v1"
end
quit
.endc
.end
