* ---- state @ID@: @STATE@
@SALTER@
reset
op
let epm_idd=i(Vdd)
let epm_iss=i(Vss)
let epm_ppin=@PINPOWER@
echo "EPRIC @ID@ $&epm_idd $&epm_iss $&epm_ppin"
