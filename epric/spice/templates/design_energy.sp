* epric validation: whole-design energy of @TOP@ (from @VERILOG@) at transistor level, corner @CORNER@
*
* The mapped netlist as kit subcircuit calls; every input a PWL source replaying the fixed
* vector sequence (@NVEC@ vectors, one every @PERIOD@ s, 0-100 % ramps of @RAMP@ s; the last
* vector is the first again, so every node ends where it started); every output loaded by
* @LOAD@ F.  The energy drawn from VDD over the whole run is vdd * -integral of i(Vdd).
*
* Run by hand:  PDK_ROOT=/opt/pdk PDK=ihp-sg13g2 ngspice -b thisfile.sp

.lib cornerMOSlv.lib @SECTION@
.include @NETLIST@
.temp @TEMP@
.param vdd=@VDD@
.option method=gear reltol=1e-4 trtol=0.7 chgtol=1e-17

Vdd VDD 0 {vdd}
Vss VSS 0 0
@SOURCES@
@INSTANCES@
@LOADS@

.tran 1p @TSTOP@ 0 @TMAX@
.meas tran qdd integ i(Vdd) from=0 to=@TEND@
.meas tran qss integ i(Vss) from=0 to=@TEND@
.end
