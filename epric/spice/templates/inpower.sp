* epric char: input-pin internal energy of @CELL@, pin @PIN@ switching while @OUT@ holds its
* level (side inputs in every such state), corner @CORNER@ (@VDD@ V, @TEMP@ C)
*
* The pin gets the real-gate edge of arc.sp (one shape per index_1 value, alterparam kr*/kf*):
* it rises at t0 and falls at t0+th.  Side inputs sit at a state in which the output does not
* follow the pin (a masked select, an input whose other gate input blocks it, a three-state
* enable with the output keeping its level, a data input while the output is Hi-Z); each state
* and input transition is one transient of the .control loop.  The output drives the mid-grid
* load through the 0 V source Vload (its charge is subtracted like an output edge's, so a glitch
* counts only its own dissipation); a floating (Hi-Z) output starts at the level vic.
* Charges through Vdd, Vss and Vload are integrated over each edge's window; the energy is
* vdd*(Q_VDD + Q_VSS)/2 - vdd*|Q_load|/2 - leakage x time (README "Power").
*
* Run by hand:  PDK_ROOT=/opt/pdk PDK=ihp-sg13g2 ngspice -b thisfile.sp  (kit .spiceinit beside it)

.param vdd=@VDD@ slew=100p th=2n t0=50p cl=@CL@ vic=0
.param @KPARAMS@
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
Vload @OUT@ epric_load 0
Cl epric_load 0 {cl}
@IC@

.control
set noaskquit
@POINTS@
quit
.endc
.end
