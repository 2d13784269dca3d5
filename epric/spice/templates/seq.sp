* epric char: sequential cell @CELL@ -- @WHAT@
* corner @CORNER@ (@VDD@ V, @TEMP@ C)
*
* The cell starts in a known stored state: .ic on its storage nodes, the node values of the
* switch-level state (epric/char/seqlogic.py) reached with the inputs at their starting levels
* (@STATE@).  The moving pins get the edges of a real CMOS gate tuned to each input transition
* (epric/char/waveform.py; one shape per transition, set per point with alterparam <tag>r*/<tag>f*),
* each placed by its 50 % crossing time; the other inputs are DC sources.  Vdd is its own source:
* i(Vdd) is the cell's supply current (for power).
*
* @METHOD@
*
* Each point below is one transient (or, for a constraint, a search of several) in the .control
* loop; every result is echoed on a line starting with EPRIC.  Measurement vectors are epm_*,
* search state is kept in epr_* variables (vectors do not survive a new transient's plot).
*
* Run by hand:  PDK_ROOT=/opt/pdk PDK=ihp-sg13g2 ngspice -b thisfile.sp
* (with the kit's .spiceinit copied beside it).

.param vdd=@VDD@ @PARAMS@
.param @KPARAMS@
.param @TIMES@
.lib cornerMOSlv.lib @SECTION@
.include @NETLIST@
.temp @TEMP@
@OPTIONS@

Vdd VDD 0 {vdd}
Vss VSS 0 0
@SOURCES@
Xdut @PORTS@ @CELL@
@LOADS@
@IC@

.control
set noaskquit
@POINTS@
quit
.endc
.end
