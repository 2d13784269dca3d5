* epric char: input capacitance of pin @PIN@ of @CELL@ in every side-input state, at corner @CORNER@
*
* Charge integration: the pin is driven by the normalised real edge (20 %-80 % time @SLEW@ s) rising at t0
* and falling at t0+th, with side inputs at one state (each state one transient of the .control
* loop below, side levels set with `alter @vside_<pin>[dc]`, no reset; the library gives their mean, and min/max as the range) and the output loaded by cl, so in sensitising states
* the Miller charge of the switching output is included.  The charge the source delivers from
* the start of the edge to its 80 % point (the upper slew threshold), divided by that voltage, is
* the rise resp. fall capacitance: the charge per volt a driver delivers by the end of the
* transition its own table measures.
*
* Time step as in arc.sp (truncation-error control with chgtol 1e-17 C, reltol 1e-3, trtol 0.07;
* 1 ns maximum): within 0.1 % of a 5 ps maximum step on mux2_1's twelve states.
*
* Run by hand:  PDK_ROOT=/opt/pdk PDK=ihp-sg13g2 ngspice -b thisfile.sp

.param vdd=@VDD@ slew=@SLEW@ th=@TH@ t0=50p cl=@CL@
@SIDEPARAMS@
.lib cornerMOSlv.lib @SECTION@
.include @NETLIST@
.temp @TEMP@
.option method=gear reltol=1e-3 trtol=0.07 chgtol=1e-17

Vdd VDD 0 {vdd}
Vss VSS 0 0
Vin @PIN@ 0 @VIN@
@SIDE@
Xdut @PORTS@ @CELL@
Cl @OUT@ 0 {cl}

.control
set noaskquit
@STATES@
quit
.endc
.end
