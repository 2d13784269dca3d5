* epric variation: how ngspice draws the kit's statistical parameters in a .control loop
*
* Two kit inverters at the same DC input near their switching point, section @SECTION@ of the
* kit's cornerMOSlv.lib.  For each seed of the loop: `setseed` then `reset`, which re-reads the
* netlist and evaluates every agauss()/gauss() again, then an operating point.  Each line
*   EPRIC <tag> v(Y1) v(Y2)
* With a _mismatch section the two inverters differ (every device draws its own); with _stat they
* are equal (one global draw); the same seed gives the same values (reproducible samples).
* @EXTRA@ adds an unrelated instance when asked, to show that the draws do not depend on the rest
* of the deck.
*
* Run by hand:  PDK_ROOT=/opt/pdk PDK=ihp-sg13g2 ngspice -b thisfile.sp

.lib cornerMOSlv.lib @SECTION@
.include @NETLIST@
.temp @TEMP@
Vdd VDD 0 @VDD@
Vss VSS 0 0
Vin A 0 @VIN@
X1 Y1 A VDD VSS sg13g2_inv_1
X2 Y2 A VDD VSS sg13g2_inv_1
@EXTRA@

.control
set noaskquit
@SEEDS@
quit
.endc
.end
