"""Checks of a written library: held-out ngspice points, whole paths through OpenSTA against ngspice, planted faults, the direct-ngspice arbiter, PVT ordering; accuracy gathers them."""
