* epric validation: held-out energy of the enabling edge of @CELL@, pin @PIN@ -> @OUT@ (side inputs:
* @STATE@), corner @CORNER@
*
* Independent of the characterisation deck: plain batch .tran with .meas cards, the enable edge as
* numeric PWL points (the normalised real edge stretched to @SLEW@ s).  @OUT@ is held at the rail
* opposite to its driven level through the ideal switch Spre, which opens 20 ps before the edge;
* the output then drives @CL@ F through the 0 V source Vload.  Charges through Vdd, Vss and Vload
* are integrated over the whole run; epric/checks/power.py makes the internal energy
* vdd*(Q_VDD+Q_VSS)/2 - vdd*|Q_load|/2 - c_own*vdd^2/2 - leakage x time of them (README "Power").
*
* Run by hand:  PDK_ROOT=/opt/pdk PDK=ihp-sg13g2 ngspice -b thisfile.sp

.lib cornerMOSlv.lib @SECTION@
.include @NETLIST@
.temp @TEMP@
.param vdd=@VDD@

Vdd VDD 0 {vdd}
Vss VSS 0 0
Ven @PIN@ 0 @VIN@
@SIDE@
Xdut @PORTS@ @CELL@
Vload @OUT@ epric_load 0
Cl epric_load 0 @CL@
Vpre epric_pre 0 @VPRE@
Spre @OUT@ epric_pre epric_ctl 0 swpre
Vctl epric_ctl 0 PWL(0 1 @TOPEN0@ 1 @TOPEN1@ 0)
.model swpre sw vt=0.5 vh=0.2 ron=100 roff=1e13

.option method=gear
.tran 0.5p @TSTOP@ 0 @TMAX@
.meas tran v1 find v(@OUT@) at=@TEND@
.meas tran qd1 integ i(Vdd) from=0 to=@TEND@
.meas tran qs1 integ i(Vss) from=0 to=@TEND@
.meas tran ql1 integ i(Vload) from=0 to=@TEND@
.end
