* epric char: three-state @KIND@ arcs of @CELL@, enable pin @PIN@ -> @OUT@, side inputs @STATE@,
* corner @CORNER@ (@VDD@ V, @TEMP@ C)
*
* Enable (Hi-Z -> driven): @OUT@ is held at the level opposite to the one it will be driven to
* (Vpre through the ideal switch Spre) while the cell is disabled; the switch opens 20 ps before
* the enabling edge of @PIN@ (a real-gate edge tuned to the table's input transition, as in arc.sp)
* so @OUT@ starts from that rail with nothing but the load cl on it.  Delay: @PIN@ 50 % to @OUT@
* 50 %; transition 20 %-80 % of @OUT@.  Energy of the enabling event (internal_power of @PIN@ on
* @OUT@): charges through Vdd, Vss and the load's 0 V source Vload integrated over the whole
* transient, made internal energy as in arc.sp (README "Power").
* Disable (driven -> Hi-Z): @OUT@ is held at vdd/2 by the source Vz, so the driven cell pushes a
* steady current into it; after the disabling edge that current dies.  Delay: @PIN@ 50 % to the
* current's fall to @IFRAC@ of its driven value; transition: its fall from 80 % to 20 %.  The load
* plays no part (the output is held), so every column of a disable table is the same.
*
* Each point sets its enable edge (alter @ven[pwl], literal times and volts) and, for enable
* tables, its load (alter @cl[capacitance]) without `reset` (as arc.sp).
*
* Run by hand:  PDK_ROOT=/opt/pdk PDK=ihp-sg13g2 ngspice -b thisfile.sp  (kit .spiceinit beside it)

.param vdd=@VDD@ t0=@T0@ cl=@CL0@ vpre=0 zmode=@ZMODE@
.lib cornerMOSlv.lib @SECTION@
.include @NETLIST@
.temp @TEMP@
.option method=gear reltol=1e-3 trtol=0.07 chgtol=1e-17

Vdd VDD 0 {vdd}
Vss VSS 0 0
Ven @PIN@ 0 PWL(@VIN@)
@SIDE@
Xdut @PORTS@ @CELL@
@LOAD@

.control
set noaskquit
@POINTS@
quit
.endc
.end
