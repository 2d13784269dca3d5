alterparam @X@ = $epr_x
reset
let epr_v = @TSTOP@
set epr_t = "$&epr_v"
tran @TSTEP@ $epr_t 0 @TMAX@
@MEAS@
let epr_v = @OK@
set epr_ok = "$&epr_v"
let epr_v = @MARGIN@
set epr_gx = "$&epr_v"
let epr_v = @MEASURED@
set epr_fx = "$&epr_v"
@KEEP@
let epr_v = $epr_n + 1
set epr_n = "$&epr_v"
destroy all
