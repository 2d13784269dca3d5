* epric validation: one held-out point of @CELL@, input @PIN@ (side inputs: @STATE@), corner @CORNER@
*
* Independent of the characterisation deck: plain batch .tran with .meas cards (no .control
* loop, no alterparam), the input edge written as numeric PWL points (the same normalised real
* edge as the tables, stretched to the 20-80 % transition), and
* output edges found with CROSS (either direction) so that neither the sense nor the table
* is assumed.  The first input edge rises, the second falls.
*
* Run by hand:  PDK_ROOT=/opt/pdk PDK=ihp-sg13g2 ngspice -b thisfile.sp

.lib cornerMOSlv.lib @SECTION@
.include @NETLIST@
.temp @TEMP@
.param vdd=@VDD@ slew=@SLEW@ cl=@CL@ t0=100p hold=@HOLD@

Vdd VDD 0 {vdd}
Vss VSS 0 0
Vin @PIN@ 0 @VIN@
@SIDE@
Xdut @PORTS@ @CELL@
Cl @OUT@ 0 {cl}

.option method=gear
.tran 0.5p @TSTOP@ 0 @TMAX@
.meas tran vpre  find v(@OUT@) at='t0'
.meas tran vmid  find v(@OUT@) at='t0+hold'
.meas tran vend  find v(@OUT@) at='t0+2*hold'
.meas tran dly1  trig v(@PIN@) val='@MID@*vdd' rise=1 targ v(@OUT@) val='@MID@*vdd' cross=1
.meas tran tlo1  when v(@OUT@)='@LO@*vdd' cross=1
.meas tran thi1  when v(@OUT@)='@HI@*vdd' cross=1
.meas tran dly2  trig v(@PIN@) val='@MID@*vdd' fall=1 targ v(@OUT@) val='@MID@*vdd' cross=2
.meas tran tlo2  when v(@OUT@)='@LO@*vdd' cross=2
.meas tran thi2  when v(@OUT@)='@HI@*vdd' cross=2
.end
