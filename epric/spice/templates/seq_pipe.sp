* epric validation: flop -> logic -> flop, transistor level: @TOP@ (from @VERILOG@), corner @CORNER@
*
* RESET_B low for 0.3 ns, then a clock of period @PERIOD@ s (the normalised real edge, 20-80 %
* transition @SLEW@ s, rising edges from 1 ns); one = VDD, zero = 0; Q2 loaded by @LOAD@ F.
* Q2 is sampled 0.9 periods after each rising edge.
*
* Run by hand:  PDK_ROOT=/opt/pdk PDK=ihp-sg13g2 ngspice -b thisfile.sp

.lib cornerMOSlv.lib @SECTION@
.include @NETLIST@
.temp @TEMP@
.option method=gear reltol=1e-3 trtol=0.07 chgtol=1e-17

Vdd VDD 0 @VDD@
Vss VSS 0 0
Vclk CLK 0 @CLK@
Vrst RESET_B 0 @RST@
Vone one 0 @VDD@
Vzero zero 0 0
@INSTANCES@
Cload Q2 0 @LOAD@

.tran 10p @TSTOP@ 0 20p
@MEAS@
.end
