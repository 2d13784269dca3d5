* epric validation: held-out point of @CELL@, @WHAT@, corner @CORNER@
*
* Independent of the characterisation decks: plain .tran with .meas cards, every input a numeric
* PWL; no .ic: the stored state is set by a preamble read off the Liberty file under test (its
* ff / latch group: clocked_on or enable, next_state or data_in, clear/preset), from whatever state
* the operating point leaves.  The measured edges are the table's: the related pin @REL@ with the
* 20-80 % transition @SLEW@ s (the normalised real edge), every output loaded with @CL@ F.  Output
* edges are found with CROSS after the measured event, so neither their direction nor the table
* is assumed.
*
* Run by hand:  PDK_ROOT=/opt/pdk PDK=ihp-sg13g2 ngspice -b thisfile.sp

.lib cornerMOSlv.lib @SECTION@
.include @NETLIST@
.temp @TEMP@
.option method=gear reltol=1e-3 trtol=0.07 chgtol=1e-17

Vdd VDD 0 @VDD@
Vss VSS 0 0
@SOURCES@
Xdut @PORTS@ @CELL@
@LOADS@

.tran 10p @TSTOP@ 0 1n
@MEAS@
.end
