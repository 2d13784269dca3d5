* epric dcalc: transistor-level @TOP@ from @VERILOG@ with the parasitics of @SPEF@, corner @CORNER@
*
* Every instance is the kit's (or the ring's derived) subcircuit; every SPEF net is its R and C
* with the pins on their SPEF nodes.  Ports held constant (set_case_analysis-style) are tied to
* VDD/VSS; the launch port @LAUNCH@ gets the normalised real edge (epric/char/waveform.py) with
* 20 %-80 % time @SLEW@ s, rising at t0 and falling at t0+hold.  Each pin's 20 %, 50 % and 80 %
* crossings are measured after each launch edge (epm_<k>_<half>_<level>, td = start of that half);
* its level before each half (epm_<k>_<half>_v0) gives the edge's direction.
* Time step: ngspice's truncation-error control with the characterisation decks' settings.
*
* Run by hand:  PDK_ROOT=/opt/pdk PDK=ihp-sg13g2 ngspice -b thisfile.sp  (kit .spiceinit beside it)

.lib cornerMOSlv.lib @SECTION@
.include @NETLIST@
@CELLNET@
.temp @TEMP@
.param vdd=@VDD@ t0=@T0@ hold=@HOLD@
.option method=gear reltol=1e-4 trtol=0.7 chgtol=1e-17

Vdd VDD 0 {vdd}
Vss VSS 0 0
Vin @LAUNCHNODE@ 0 @VIN@
@TIES@

* ---- instances
@INSTANCES@

* ---- parasitics (SPEF)
@RC@

* ---- output port loads
@LOADS@

.tran 1p @TSTOP@ 0 @TMAX@
@MEAS@
.end
