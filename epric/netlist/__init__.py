"""Netlist formats read and written by ring and dcalc: structural Verilog and SPEF."""
