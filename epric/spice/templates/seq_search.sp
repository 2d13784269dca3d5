* ---- point @ID@: @WHAT@
*      the smallest @X@ that passes (@CRITERION@), bracketed to @RES@ s
@ALTER@
set epr_n = 0
@REF@
* bracket from the guess @GUESSNOTE@: a passing value above, a failing one below (steps double)
* (no trial below @FLOOR@ s: @FLOORNOTE@)
let epr_v = @GUESS@
set epr_g = "$&epr_v"
set epr_s = @STEP@
let epr_v = ($epr_g) + ($epr_s)
set epr_hi = "$&epr_v"
let epr_v = ($epr_g) - ($epr_s)
set epr_lo = "$&epr_v"
if $epr_lo lt @FLOOR@
  set epr_lo = @FLOOR@
end
if $epr_hi le @FLOOR@
  let epr_v = @FLOOR@ + ($epr_s)
  set epr_hi = "$&epr_v"
end
set epr_x = $epr_hi
@TRY@
set epr_c = 0
while ($epr_ok eq 0) and ($epr_c lt @MAXSTEPS@)
  set epr_lo = $epr_hi
  set epr_glo = $epr_gx
  set epr_flo = $epr_fx
  let epr_v = 2*($epr_s)
  set epr_s = "$&epr_v"
  let epr_v = ($epr_hi) + ($epr_s)
  set epr_hi = "$&epr_v"
  let epr_v = $epr_c + 1
  set epr_c = "$&epr_v"
  set epr_x = $epr_hi
@TRY@
end
set epr_okhi = $epr_ok
set epr_ghi = $epr_gx
set epr_fhi = $epr_fx
if $epr_c eq 0
  set epr_x = $epr_lo
@TRY@
  set epr_glo = $epr_gx
  set epr_flo = $epr_fx
  set epr_c = 0
  while ($epr_ok eq 1) and ($epr_c lt @MAXSTEPS@) and ($epr_lo gt @FLOOR@)
    set epr_hi = $epr_lo
    set epr_ghi = $epr_gx
    set epr_fhi = $epr_fx
    let epr_v = 2*($epr_s)
    set epr_s = "$&epr_v"
    let epr_v = ($epr_lo) - ($epr_s)
    set epr_lo = "$&epr_v"
    if $epr_lo lt @FLOOR@
      set epr_lo = @FLOOR@
    end
    let epr_v = $epr_c + 1
    set epr_c = "$&epr_v"
    set epr_x = $epr_lo
@TRY@
    set epr_glo = $epr_gx
    set epr_flo = $epr_fx
  end
  set epr_oklo = $epr_ok
else
  set epr_oklo = 0
end
* shrink the bracket: false position on the margin (Illinois: the end kept twice has its margin
* halved; 1 = lo kept, 2 = hi kept) where both ends have a measured margin, else bisection; a predicted root within one
* resolution of an end is probed one resolution inside that end, so the bracket closes.
set epr_keep = 0
let epr_v = ($epr_hi) - ($epr_lo)
set epr_w = "$&epr_v"
while ($epr_w gt @RES@) and ($epr_okhi eq 1) and ($epr_oklo eq 0)
  let epr_v = (($epr_hi) + ($epr_lo))/2
  set epr_x = "$&epr_v"
  if ($epr_fhi eq 1) and ($epr_flo eq 1) and ($epr_w gt 2*@RES@)
    let epr_v = ($epr_hi) - ($epr_ghi)*(($epr_hi) - ($epr_lo))/(($epr_ghi) - ($epr_glo))
    set epr_x = "$&epr_v"
    * keep an eighth of the bracket (at least 0.99 resolution) from either end: every step
    * takes a share of a wide bracket, and a narrow one is closed from the predicted side
    let epr_v = 0.99*@RES@ + ($epr_w gt 8*@RES@)*(($epr_w)/8 - 0.99*@RES@)
    set epr_m = "$&epr_v"
    if $epr_x gt ($epr_hi) - ($epr_m)
      let epr_v = ($epr_hi) - ($epr_m)
      set epr_x = "$&epr_v"
    end
    if $epr_x lt ($epr_lo) + ($epr_m)
      let epr_v = ($epr_lo) + ($epr_m)
      set epr_x = "$&epr_v"
    end
  end
@TRY@
  if $epr_ok eq 1
    set epr_hi = $epr_x
    set epr_ghi = $epr_gx
    set epr_fhi = $epr_fx
    if $epr_keep eq 1
      let epr_v = ($epr_glo)/2
      set epr_glo = "$&epr_v"
    end
    set epr_keep = 1
  else
    set epr_lo = $epr_x
    set epr_glo = $epr_gx
    set epr_flo = $epr_fx
    if $epr_keep eq 2
      let epr_v = ($epr_ghi)/2
      set epr_ghi = "$&epr_v"
    end
    set epr_keep = 2
  end
  let epr_v = ($epr_hi) - ($epr_lo)
  set epr_w = "$&epr_v"
end
echo "EPRIC @ID@ $epr_hi $epr_lo $epr_okhi $epr_oklo $epr_n $epr_ref"
set epr_r_@ID@ = $epr_hi
