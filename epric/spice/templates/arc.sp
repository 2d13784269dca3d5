* epric char: timing arc @ARC@ of @CELL@ at corner @CORNER@ (@VDD@ V, @TEMP@ C)
*
* The related pin gets the edge of a real CMOS gate tuned to this input transition (epric/waveform.py;
* one shape per index_1 value), normalised and stretched so that its 20 %-80 % time is the table's
* input transition (index_1).  It rises at t0, falls at t0+th.  Each point sets its own input
* (alter @vin[pwl], literal times and volts) and load (alter @cl[capacitance]) without `reset`:
* a reset rebuilds every device (~40 ms a point), while `tran` finds a fresh operating point anyway.
* Side inputs sit at the sensitising state of this arc.  The output drives a lumped load cl
* (index_2).  Delays are 50 % input to 50 % output, transitions 20 %-80 % of the output edge.
* Energy from the same transient (internal_power): the charge through Vdd, Vss and the load's 0 V
* source Vload, integrated over each edge's window (the first from 0 to the start of the second
* input edge, the second from there to the end); epric/char/power.py makes the internal energy
* vdd*(Q_VDD + Q_VSS)/2 - vdd*|Q_load|/2 - leakage x time of it (README "Power").
* Each point below is one transient in the .control loop; every value is echoed on a line
* starting with EPRIC.  A failed measure keeps its sentinel -1 and the caller stops there.
* Measurement vectors are named epm_* so that no pin or node name (ngspice matches names without
* regard to case: a vector `s1` overwrote mux4_1's node S1) can collide with them.
*
* Time step: set by ngspice's truncation-error control, not by a fixed fine maximum step.  chgtol
* 1e-17 C (default 1e-14 C, more than a 1 fF node's whole charge at 1.2 V, so the check never bit)
* and trtol 0.07 with reltol 1e-3 (the error bound trtol x reltol as with 0.7 x 1e-4, but Newton
* stops at SPICE's default reltol: 8 % fewer iterations); the maximum step of each tran (1 ns) only
* keeps settled stretches from being crossed in one leap; the input PWL's corners are breakpoints.
* Against 0.25 ps steps with reltol 1e-5 every delay and transition agrees within 0.5 %
* (make step-reference).
*
* Run by hand:  PDK_ROOT=/opt/pdk PDK=ihp-sg13g2 ngspice -b thisfile.sp
* (with the kit's .spiceinit copied beside it).

.param vdd=@VDD@ cl=@CL0@
.lib cornerMOSlv.lib @SECTION@
.include @NETLIST@
.temp @TEMP@
.option method=gear reltol=1e-3 trtol=0.07 chgtol=1e-17

Vdd VDD 0 {vdd}
Vss VSS 0 0
Vin @PIN@ 0 PWL(@VIN@)
@SIDE@
Xdut @PORTS@ @CELL@
Vload @OUT@ epric_load 0
Cl epric_load 0 {cl}

.control
set noaskquit
@POINTS@
quit
.endc
.end
