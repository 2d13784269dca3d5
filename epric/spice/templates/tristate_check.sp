* epric check: an enable of @CELL@ from Hi-Z, made the way a bus makes it (no switch, no held node)
*
* Independent of the characterisation deck (tristate.sp): plain batch .tran with .meas cards.  The
* cell first drives @OUT@ to the level opposite the final one (data @DATA@ = @DPRE@, enabled), is
* disabled (@PIN@ to its off level), its data input switches to @DFIN@ while it is disabled (@OUT@
* floats and keeps the old level on its load), and then it is enabled by the edge under test.
* Delay: @PIN@'s enabling edge 50 % (its second crossing) to @OUT@ 50 %; transition 20 %-80 %
* (the output's first crossings: it holds its level until enabled).
*
* Run by hand:  PDK_ROOT=/opt/pdk PDK=ihp-sg13g2 ngspice -b thisfile.sp  (kit .spiceinit beside it)

.lib cornerMOSlv.lib @SECTION@
.include @NETLIST@
.temp @TEMP@
.param vdd=@VDD@ cl=@CL@

Vdd VDD 0 {vdd}
Vss VSS 0 0
Ven @PIN@ 0 @VEN@
Vdata @DATA@ 0 @VDATA@
@SIDE@
Xdut @PORTS@ @CELL@
Cl @OUT@ 0 {cl}

.option method=gear
.tran 0.5p @TSTOP@ 0 @TMAX@
.meas tran vpre  find v(@OUT@) at=@TEN@
.meas tran vend  find v(@OUT@) at=@TEND@
.meas tran dly   trig v(@PIN@) val='@MID@*vdd' cross=2 targ v(@OUT@) val='@MID@*vdd' cross=1
.meas tran tlo   when v(@OUT@)='@LO@*vdd' cross=1
.meas tran thi   when v(@OUT@)='@HI@*vdd' cross=1
.end
