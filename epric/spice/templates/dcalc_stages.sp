* epric dcalc: every stage of @NAME@ on its own, at corner @CORNER@ (epric/dcalc/decompose.py)
*
* Per stage (prefix k<n>): the driving cell's transistors with its input driven by the
* characterisation's tuned real edge (epric/char/waveform.py) at the input slews ngspice measured
* in the whole design (rising at t0, falling at t0+hold), its net's SPEF R and C, and
*   copy r   the receivers as transistors (their side inputs tied, their own outputs open or on
*            their own net), and
*   copy lr / lf  every receiver a capacitor of its Liberty rise_capacitance / fall_capacitance.
* Measured: the 50 % crossing of the input and of every sink after each launch edge, and each
* sink's level before it (the edge's direction).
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

@CIRCUITS@

.tran 1p @TSTOP@ 0 @TMAX@
@MEAS@
.end
