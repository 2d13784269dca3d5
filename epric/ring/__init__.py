"""Ring oscillators: Verilog + SPEF + SPICE deck per load kind, derived stage cells and their Liberty."""
