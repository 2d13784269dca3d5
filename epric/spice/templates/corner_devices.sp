* epric monitor: device-level position of a process corner (PCM-like), @SECTION@, @TEMP@ C
*
* One NMOS and one PMOS of the ring's stage cell (@CELL@: w @WN@ / @WP@, l @LN@ / @LP@) with the
* monitor's shift hooks: a gate source of dvn (the NMOS sees V(g) - dvn) and of dvp (the PMOS sees
* V(g) + dvp, i.e. |Vthp| + dvp), and l + dl.  Per point of the .control loop:
*   threshold = constant-current Vgs at |Id| = 100 nA x W/L, |Vds| = VDD (saturation);
*   Idsat     = |Id| at |Vgs| = |Vds| = VDD (the sweep's last point).
* Echoes  EPRIC <id>n vth_n idsat_n  and  EPRIC <id>p vth_p idsat_p  (|values|, V and A).
* A failed measure keeps its sentinel -1 and is an error.
*
* Run by hand:  PDK_ROOT=/opt/pdk PDK=ihp-sg13g2 ngspice -b <this deck>  (kit .spiceinit beside it)

.param vdd=@VDD@ dvp=0 dvn=0 dl=0
@SEED@
.lib cornerMOSlv.lib @SECTION@
.temp @TEMP@

* NMOS: drain at VDD, gate swept, source and bulk at 0
Vdn dn 0 {vdd}
Vgn gn 0 0
Vshn gn gin {dvn}
XN dn gin 0 0 sg13_lv_nmos w=@WN@ l={@LN@+dl} ng=1
* PMOS: source and bulk at 0, drain at -VDD, gate swept to -VDD
Vdp dp 0 {-vdd}
Vgp gp 0 0
Vshp gip gp {dvp}
XP dp gip 0 0 sg13_lv_pmos w=@WP@ l={@LP@+dl} ng=1

.control
set noaskquit
@POINTS@
quit
.endc
.end
