* epric validation: held-out energy point of @CELL@: @WHAT@, corner @CORNER@
*
* Independent of the characterisation decks: plain batch .tran with .meas cards (no .control loop,
* no alterparam), every input a numeric PWL (the normalised real edge for the measured transition
* @SLEW@ s, ramps for the edges nothing is timed from), the stored value set by .ic from the
* switch-level state, every output loaded through its 0 V source Vload_<out>.  The charges through
* Vdd, Vss and each Vload are integrated over each input edge's window; epric/checks/power.py makes
* the internal energy vdd*(Q_VDD+Q_VSS)/2 - vdd*sum|Q_load|/2 - leakage x time of them, the
* leakage of each state from the independent DC points of templates/leakage_check.sp.
*
* Run by hand:  PDK_ROOT=/opt/pdk PDK=ihp-sg13g2 ngspice -b thisfile.sp

.lib cornerMOSlv.lib @SECTION@
.include @NETLIST@
.temp @TEMP@

Vdd VDD 0 @VDD@
Vss VSS 0 0
@SOURCES@
Xdut @PORTS@ @CELL@
@LOADS@
@IC@

.option method=gear
.tran 0.5p @TSTOP@ 0 @TMAX@
@MEAS@
.end
