* epric validation: held-out energy point of @CELL@, pin @PIN@ -> @OUT@ (side inputs: @STATE@),
* corner @CORNER@
*
* Independent of the characterisation decks: plain batch .tran with .meas cards (no .control
* loop, no alterparam), the input edge written as numeric PWL points (the same normalised real
* edge, stretched to the 20-80 % transition @SLEW@ s), rising at t0 and falling at t0+hold; the
* output drives @CL@ F through the 0 V source Vload.  The charges through Vdd, Vss and Vload are
* integrated over each edge's window (0..t0+hold, t0+hold..t0+2*hold).  Internal energy =
* vdd*(Q_VDD+Q_VSS)/2 - vdd*|Q_load|/2 - leakage x time (README "Power"), computed by
* epric/checks/power.py from the values printed below, the leakage of each state from the
* independent DC points of templates/leakage_check.sp.
*
* Run by hand:  PDK_ROOT=/opt/pdk PDK=ihp-sg13g2 ngspice -b thisfile.sp

.lib cornerMOSlv.lib @SECTION@
.include @NETLIST@
.temp @TEMP@
.param vdd=@VDD@

Vdd VDD 0 {vdd}
Vss VSS 0 0
Vin @PIN@ 0 @VIN@
@SIDE@
Xdut @PORTS@ @CELL@
Vload @OUT@ epric_load 0
Cl epric_load 0 @CL@
@IC@

.option method=gear
.tran 0.5p @TSTOP@ 0 @TMAX@
.meas tran v0 find v(@OUT@) at=@T0@
.meas tran v1 find v(@OUT@) at=@T2@
.meas tran v2 find v(@OUT@) at=@TEND@
.meas tran qd1 integ i(Vdd) from=0 to=@T2@
.meas tran qs1 integ i(Vss) from=0 to=@T2@
.meas tran ql1 integ i(Vload) from=0 to=@T2@
.meas tran qd2 integ i(Vdd) from=@T2@ to=@TEND@
.meas tran qs2 integ i(Vss) from=@T2@ to=@TEND@
.meas tran ql2 integ i(Vload) from=@T2@ to=@TEND@
.end
