* epric char: input capacitance of pin @PIN@ of @CELL@ (state @STATE@) at corner @CORNER@
*
* Charge integration: the pin is driven by the normalised real edge (20 %-80 % time @SLEW@ s) rising at t0
* and falling at t0+th, with side inputs at one state (each state is one deck; the library gives
* their mean, and min/max as the range) and the output loaded by cl, so in sensitising states
* the Miller charge of the switching output is included.  The charge the source delivers from
* the start of the edge to its 80 % point (the upper slew threshold), divided by that voltage, is
* the rise resp. fall capacitance: the charge per volt a driver delivers by the end of the
* transition its own table measures.
*
* Run by hand:  PDK_ROOT=/opt/pdk PDK=ihp-sg13g2 ngspice -b thisfile.sp

.param vdd=@VDD@ slew=@SLEW@ th=@TH@ t0=50p cl=@CL@
.lib cornerMOSlv.lib @SECTION@
.include @NETLIST@
.temp @TEMP@
.option method=gear reltol=1e-4

Vdd VDD 0 {vdd}
Vss VSS 0 0
Vin @PIN@ 0 @VIN@
@SIDE@
Xdut @PORTS@ @CELL@
Cl @OUT@ 0 {cl}

.control
set noaskquit
tran @TSTEP@ @TSTOP@ 0 @TMAX@
let qr=-1
let qf=-1
meas tran qr integ i(Vin) from=@T0@ to=@T1@
meas tran qf integ i(Vin) from=@T2@ to=@T3@
echo "EPRIC cap $&qr $&qf"
quit
.endc
.end
