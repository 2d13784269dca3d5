* epric char: leakage of @CELL@ in every state of its pins (@PINS@), corner @CORNER@ (@VDD@ V, @TEMP@ C)
*
* DC operating points, one per state (alterparam of the pins' levels, reset, op, below).  Each
* input-side pin is held at its level by an ideal source; outputs are open (no load draws DC
* current).  A sequential cell's stored state is chosen by a .nodeset of its nodes (the values of
* the switch-level state with these inputs and that stored value), one parameter per node.  leakage_power of a state is the power every source delivers to the cell (what it
* dissipates): vdd * -i(Vdd) plus each held pin's level * -i(Vpin_*) (gate leakage of a CMOS
* input; the whole leakage of the antenna cell's diodes when its pin is high).  The current
* returned through Vss is echoed too (the arc decks subtract vdd*(I_VDD + I_VSS)/2 of the
* states over each window's time: README "Power").
*
* Run by hand:  PDK_ROOT=/opt/pdk PDK=ihp-sg13g2 ngspice -b thisfile.sp  (kit .spiceinit beside it)

.param vdd=@VDD@
@PINPARAMS@
.lib cornerMOSlv.lib @SECTION@
.include @NETLIST@
@INCLUDES@
.temp @TEMP@

Vdd VDD 0 {vdd}
Vss VSS 0 0
@PINSOURCES@
Xdut @PORTS@ @CELL@
@NODESET@

.control
set noaskquit
@STATES@
quit
.endc
.end
