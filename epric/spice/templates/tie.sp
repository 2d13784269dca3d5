* epric char: the level and drive of tie cell @CELL@ (output @OUT@), corner @CORNER@ (@VDD@ V, @TEMP@ C)
*
* DC operating points: the output alone, then pulled towards the opposite rail through rload
* (each alterparam + op below).  The unloaded level gives the Liberty function ("1" or "0"); the
* loaded levels are the drive check of the library report.
*
* Run by hand:  PDK_ROOT=/opt/pdk PDK=ihp-sg13g2 ngspice -b thisfile.sp  (kit .spiceinit beside it)

.param vdd=@VDD@ rload=1e12
.lib cornerMOSlv.lib @SECTION@
.include @NETLIST@
.temp @TEMP@

Vdd VDD 0 {vdd}
Vss VSS 0 0
Xdut @PORTS@ @CELL@
Rload @OUT@ @OPP@ {rload}

.control
set noaskquit
@POINTS@
quit
.endc
.end
