* epric: the shape of a real CMOS edge, for the input waveform of every characterisation deck
*
* A linear ramp drives inv_1 (X1), which drives inv_1 (X2); X2's output `w` carries a fanout of
* four inv_1 inputs.  The rising and falling edges of `w` are written out and normalised in
* Python (time in units of the 20-80 % transition, voltage in units of VDD): the table inputs are
* then this shape stretched to each index_1 transition, as a real driver would present it.
*
* Run by hand:  PDK_ROOT=/opt/pdk PDK=ihp-sg13g2 ngspice -b thisfile.sp

.lib cornerMOSlv.lib @SECTION@
.include @NETLIST@
.temp @TEMP@
.param vdd=@VDD@
.option method=gear

Vdd VDD 0 {vdd}
Vss VSS 0 0
Vin a 0 PWL(0 0 100p 0 200p {vdd} 2100p {vdd} 2200p 0)
X1 b a VDD VSS sg13g2_inv_1
X2 w b VDD VSS sg13g2_inv_1
XL1 l1 w VDD VSS sg13g2_inv_1
XL2 l2 w VDD VSS sg13g2_inv_1
XL3 l3 w VDD VSS sg13g2_inv_1
XL4 l4 w VDD VSS sg13g2_inv_1

.control
set noaskquit
set wr_singlescale
set wr_vecnames
tran 0.1p 4.2n 0 0.5p
wrdata driver_waveform.txt v(w)
quit
.endc
.end
