"""SDF from epric's delay calculator (write), its OpenSTA and Icarus checks (check, icarus)."""
