* epric variation: Monte Carlo of the transistor-level path @TOP@ (from @VERILOG@), @CORNER@ at section @SECTION@
*
* As templates/path.sp (the structural netlist as kit subcircuit calls, side-input ports tied,
* the input the normalised real edge of 20 %-80 % time @SLEW@ s rising at t0 and falling at
* t0+hold, the output driving @LOAD@ F), with the kit's statistical section: every `reset` in the
* loop below re-reads the netlist and draws every agauss/gauss again; `setseed N` before it makes
* sample N reproducible (the same N draws the same values in any deck of the same devices).
* Each sample echoes  EPRIC s<N> d_rise d_fall v_mid v_end d_stage1 ...  (50 % input to 50 % output; the output
* level at t0+hold and at the end, checked against its rails by the caller).
*
* Run by hand:  PDK_ROOT=/opt/pdk PDK=ihp-sg13g2 ngspice -b thisfile.sp

.lib cornerMOSlv.lib @SECTION@
.include @NETLIST@
.temp @TEMP@
.param vdd=@VDD@ slew=@SLEW@ t0=100p hold=@HOLD@
.option method=gear reltol=1e-4 trtol=0.7 chgtol=1e-17

Vdd VDD 0 {vdd}
Vss VSS 0 0
Vin @IN@ 0 @VIN@
@TIES@
@INSTANCES@
Cload @OUT@ 0 @LOAD@

.control
set noaskquit
@SAMPLES@
quit
.endc
.end
