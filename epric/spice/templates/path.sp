* epric validation: transistor-level path @TOP@ (from @VERILOG@), corner @CORNER@
*
* The structural netlist as kit subcircuit calls; side-input ports tied to VDD/VSS; the input
* is the normalised real edge with 20 %-80 % time @SLEW@ s rising at t0 and falling at t0+hold; the output
* drives @LOAD@ F.  Path delay: 50 % input to 50 % output, for the rise and the fall launch.
*
* Run by hand:  PDK_ROOT=/opt/pdk PDK=ihp-sg13g2 ngspice -b thisfile.sp

.lib cornerMOSlv.lib @SECTION@
.include @NETLIST@
.temp @TEMP@
.param vdd=@VDD@ slew=@SLEW@ t0=100p hold=@HOLD@
.option method=gear

Vdd VDD 0 {vdd}
Vss VSS 0 0
Vin @IN@ 0 @VIN@
@TIES@
@INSTANCES@
Cload @OUT@ 0 @LOAD@

.tran 0.5p @TSTOP@ 0 2p
.meas tran vpre find v(@OUT@) at='t0'
.meas tran vmid find v(@OUT@) at='t0+hold'
.meas tran d_rise trig v(@IN@) val='@MID@*vdd' rise=1 targ v(@OUT@) val='@MID@*vdd' cross=1
.meas tran d_fall trig v(@IN@) val='@MID@*vdd' fall=1 targ v(@OUT@) val='@MID@*vdd' cross=2
* per-stage probes (optional): every named net's 50 % time and its 20 % / 80 % times, crossing 1
* (rise launch) and 2 (fall launch); each net switches once per launch
@PROBES@
.end
