* epric dcalc playback: the driver model of every stage in ngspice, with no transistor in it
*
* Per stage and output edge (circuit prefix k<n>_): the Thevenin source of epric's delay
* calculator (Dartu-Menezes-Pileggi, epric/dcalc/dmp.py: a saturated ramp starting t0 after the
* stage input's 50 % crossing, length dt, behind rd; fitted to the driver's NLDM tables at the
* stage's input slew) drives
*   (a) the stage net's whole RC tree from the SPEF, each sink pin a capacitor of its Liberty
*       rise/fall capacitance (nodes k<n>_t_*), and
*   (b) the O'Brien-Savarino pi of that tree (nodes k<n>_p_*).
* Every time is offset by @TOFF@ s so that a negative t0 stays after 0.  Crossings at 50 %
* (and 20/80 %) of every sink and driver node are measured; the caller subtracts the offset and
* compares with the transistor-level stage.
*
* Run by hand:  ngspice -b thisfile.sp   (linear elements only: no model files)

.param vdd=@VDD@
.option method=gear reltol=1e-4 trtol=0.7 chgtol=1e-17

@CIRCUITS@

.tran 0.1p @TSTOP@ 0 @TMAX@
@MEAS@
.end
