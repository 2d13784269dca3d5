// epric validation: the fixed vector sequence of the whole-design energy check on @TOP@,
// replayed at gate level (the kit's cell models, delays from OpenSTA's SDF of the same library)
// to give OpenSTA's read_vcd the switching activity of the transistor-level run.
`timescale 1ns/1ps
module epric_tb;
@DECLS@
  @TOP@ dut (@CONNS@);
  initial begin
    $sdf_annotate("@SDF@", dut);
    $dumpfile("@VCD@");
    $dumpvars(0, dut);
@STEPS@
    #@TAIL@ $finish;
  end
endmodule
