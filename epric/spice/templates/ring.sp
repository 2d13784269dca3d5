* epric ring: @STAGES@-stage ring oscillator @DESIGN@ (load @LOAD@, wire @WIRE@) at @CORNER@
*
* Stages and wires as in @DESIGN@.v / @DESIGN@.spef: kit cells from the kit netlist, derived
* stage cells from @DESIGN@_cells.spice, and every stage net as the same RC pi ladder as the SPEF.
* Start-up kick: the enable `en` is low at t=0 (the NAND stage holds its output high, the ring is
* static) and rises at 100 ps.  The period is measured between rising 50 % crossings @K1@ and @K2@
* of the NAND stage output, after the start-up transient; the swing over the second half of the run must exceed
* 80 % of VDD, else the ring is reported as not oscillating.
*
* Crossing times (xr/xf_<node>_<k>) at each stage's input and output pins give per-stage delays.
*
* Run by hand:  PDK_ROOT=/opt/pdk PDK=ihp-sg13g2 ngspice -b @DESIGN@.sp  (kit .spiceinit beside it)

.lib cornerMOSlv.lib @SECTION@
.include @KITNET@
.include @CELLNET@
.temp @TEMP@
.param vdd=@VDD@
.option method=gear

Vdd VDD 0 {vdd}
Vss VSS 0 0
Ven en 0 PWL(0 0 100p 0 150p {vdd})

* ---- stages
@INSTANCES@

* ---- wires (pi segments, as in the SPEF)
@RC@

.tran 1p @TSTOP@ 0 @TMAX@
.meas tran t1 when v(@PROBE@)='vdd/2' rise=@K1@
.meas tran t2 when v(@PROBE@)='vdd/2' rise=@K2@
.meas tran period param='(t2-t1)/(@K2@-@K1@)'
.meas tran freq param='1/period'
.meas tran vmax max v(@PROBE@) from=@TWIN@ to=@TSTOP@
.meas tran vmin min v(@PROBE@) from=@TWIN@ to=@TSTOP@
* 50 % crossing times at every stage input and output (stage delays are paired in Python)
@CROSS@
.end
