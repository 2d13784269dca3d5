* epric check: sequential cell @CELL@ -- @WHAT@
* corner @CORNER@ (@VDD@ V, @TEMP@ C)
*
* One plain transient (no .control loop, no alterparam): the stimulus of the constraint it checks
* (the same starting state, .ic on the storage nodes; the same edges), with @X@ = @XVAL@ s,
* a value read off the written table by Liberty interpolation plus or minus an offset.
* @CRITERION@
*
* Run by hand:  PDK_ROOT=/opt/pdk PDK=ihp-sg13g2 ngspice -b thisfile.sp  (kit .spiceinit beside it)

.param vdd=@VDD@ @PARAMS@
.param @KPARAMS@
.param @TIMES@
.lib cornerMOSlv.lib @SECTION@
.include @NETLIST@
.temp @TEMP@
@OPTIONS@

Vdd VDD 0 {vdd}
Vss VSS 0 0
@SOURCES@
Xdut @PORTS@ @CELL@
@LOADS@
@IC@

.tran @TSTEP@ @TSTOP@ 0 @TMAX@
@MEAS@
.end
