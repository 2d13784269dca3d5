* epric monitor: @DESIGN@ (@STAGES@ stages, load @LOAD@, wire @WIRE@) at @CORNER@, @TEMP@ C
*
* Process-monitor ring (refs/000, eq. 1-3).  Every cell of the ring comes from
* @SHIFTNET@, a rewrite of the ring's cells in which
*   - each NMOS gate is fed through a source of dvn (gate sees V(g) - dvn: Vthn + dvn),
*   - each PMOS gate is fed through a source of dvp (gate sees V(g) + dvp: |Vthp| + dvp),
*   - each transistor's drawn length l becomes l + dl,
* pass transistors included.  Wires are the SPEF's RC pi ladders.
* Each point of the .control loop sets (vdd, dvp, dvn, dl), runs the transient, and echoes
*   EPRIC <id> t1 t2 vmin vmax
* t1/t2: rising 50 % crossings number @K1@ and @K2@ of the enable stage output (period =
* (t2-t1)/(@K2@-@K1@)); vmin/vmax over the last half of the run (swing check in Python).
* A failed measure keeps its sentinel -1 and is an error.
*
* Run by hand:  PDK_ROOT=/opt/pdk PDK=ihp-sg13g2 ngspice -b @DESIGN@_monitor.sp
* (with the kit's .spiceinit copied beside it).

.param vdd=@VDD@ dvp=0 dvn=0 dl=0 ten=50p
* Model section: mos_tt for the monitor's model runs; mos_ss ... mos_fs for the process corners,
* mos_tt_stat for one chip of the kit's global statistical model (ngspice's seed below; the same
* seed gives the same chip in every deck and at every point of the loop).
@SEED@
.lib cornerMOSlv.lib @SECTION@
.include @SHIFTNET@
.temp @TEMP@
.option method=gear reltol=1e-4

Vdd VDD 0 {vdd}
Vss VSS 0 0
Ven en 0 PWL(0 0 {ten} 0 {ten+50p} {vdd})

* ---- stages
@INSTANCES@

* ---- wires (pi segments, as in the SPEF)
@RC@

.control
set noaskquit
@POINTS@
quit
.endc
.end
