* epric: the input edges of the characterisation decks, one 20-80 % transition at a time
*
* A linear ramp (0-100 % in @RAMP@ s, i.e. 20-80 % in 0.6 of that) drives a kit inverter
* @DRIVER@; its output `w` carries one inv_1 input and an extra capacitance cx.  Every run of
* the loop below is one cx: it prints the 20-80 % time of w's rising and falling edges, so that
* cx can be tuned until w's transition is the table's index_1; the final run (WRITE) writes w
* out, and Python normalises its two edges (time in units of the 20-80 % transition).
* The coarse sweep only brackets cx (its 20-80 % times, to ~0.2 %): its step follows ngspice's
* truncation-error control (trtol 0.7, chgtol 1e-17), 35x less CPU than the
* fixed fine step; the final run, whose waveform becomes the shape, keeps the fixed fine step.
*
* Run by hand:  PDK_ROOT=/opt/pdk PDK=ihp-sg13g2 ngspice -b thisfile.sp

.lib cornerMOSlv.lib @SECTION@
.include @NETLIST@
.temp @TEMP@
.param vdd=@VDD@ cx=0
.option method=gear reltol=1e-4 @STEPOPT@

Vdd VDD 0 {vdd}
Vss VSS 0 0
Vin a 0 PWL(0 0 100p 0 '100p+@RAMP@' {vdd} '100p+@HOLD@' {vdd} '100p+@HOLD@+@RAMP@' 0)
Xd w a VDD VSS @DRIVER@
Cw w 0 {cx}
Xr r w VDD VSS sg13g2_inv_1

.control
set noaskquit
set wr_singlescale
set wr_vecnames
foreach cxv @CXS@
  alterparam cx=$cxv
  reset
  tran 0.2p @TSTOP@ 0 @TMAX@
  let epm_tr=-1
  let epm_tf=-1
  meas tran epm_tf trig v(w) val=@HI@ fall=1 targ v(w) val=@LO@ fall=1
  meas tran epm_tr trig v(w) val=@LO@ rise=1 targ v(w) val=@HI@ rise=1
  echo "EPRIC $cxv $&epm_tr $&epm_tf"
@WRITE@  wrdata @OUTFILE@ v(w)
end
quit
.endc
.end
