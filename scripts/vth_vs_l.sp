* Vth vs drawn L of sg13_lv_nmos (constant current 100 nA * W/L at |Vds| = 50 mV and 1.2 V)
* Run by hand beside the kit .spiceinit: PDK_ROOT=/opt/pdk PDK=ihp-sg13g2 ngspice -b vth_vs_l.sp
* Measured here: l 130/131/135/150 nm -> Vth 455.2/453.5/446.9/422.9 mV (Vds 50 mV),
* 382.1/380.7/375.1/354.7 mV (Vds 1.2 V): about -1.6 mV per nm at 130 nm (reverse short-channel effect).
.lib cornerMOSlv.lib mos_tt
.param ll=130n
Vd d 0 0.05
Vg g 0 0
XM d g 0 0 sg13_lv_nmos w=0.74u l={ll} ng=1
.control
foreach l 130n 131n 135n 150n
  alterparam ll=$l
  reset
  foreach vd 0.05 1.2
    alter vd $vd
    dc vg 0 1.2 0.001
    let icrit = -1e-7*0.74u/$l
    meas dc vt when i(vd)=icrit
    echo "VTH l=$l vd=$vd $&vt"
  end
end
quit
.endc
.end
