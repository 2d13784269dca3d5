* epric validation: leakage of @CELL@ in state @STATE@, corner @CORNER@ (@VDD@ V, @TEMP@ C)
*
* Independent of the characterisation deck (an .op per state in a .control loop): a plain batch
* DC sweep of an unconnected dummy source over two points (the circuit is the same at both), with
* .meas dc cards; the power the sources
* deliver is vdd * -i(Vdd) plus each pin held high times -i(Vpin_*); a sequential cell's stored
* value is picked by a .nodeset of its switch-level state; vdd*(I_VDD + I_VSS)/2 is
* what the held-out energy decks take off per second of their windows.
*
* Run by hand:  PDK_ROOT=/opt/pdk PDK=ihp-sg13g2 ngspice -b thisfile.sp

.lib cornerMOSlv.lib @SECTION@
.include @NETLIST@
@INCLUDES@
.temp @TEMP@

Vdd VDD 0 @VDD@
Vss VSS 0 0
@PINSOURCES@
Xdut @PORTS@ @CELL@
@NODESET@
Vdummy epric_dummy 0 0
Rdummy epric_dummy 0 1k

.dc Vdummy 0 1 1
.meas dc idd find i(Vdd) at=0
.meas dc iss find i(Vss) at=0
@PINMEAS@
.end
