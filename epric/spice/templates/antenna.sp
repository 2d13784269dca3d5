* epric char: capacitance of pin @PIN@ of @CELL@ (antenna diodes), corner @CORNER@ (@VDD@ V, @TEMP@ C)
*
* The diodes' junction capacitance is a function of the pin voltage: small-signal AC at 1 MHz at
* pin biases from 0 to the upper slew threshold (@HI@ of vdd) in @N@ steps; C(V) = Im(I)/(2 pi f)
* for a 1 V AC source.  Their mean is the charge per volt a driver delivers over that swing (the
* charge window of pincap.sp).  A transient of the same charge runs into ~0.01 ps steps on the
* diode models, so the charge is integrated from C(V) instead.
*
* Run by hand:  PDK_ROOT=/opt/pdk PDK=ihp-sg13g2 ngspice -b thisfile.sp  (kit .spiceinit beside it)

.param vdd=@VDD@ vb=0
.lib cornerMOSlv.lib @SECTION@
.include @NETLIST@
.include diodes.lib
.temp @TEMP@

Vdd VDD 0 {vdd}
Vss VSS 0 0
Vin @PIN@ 0 dc {vb} ac 1
Xdut @PORTS@ @CELL@

.control
set noaskquit
@POINTS@
quit
.endc
.end
