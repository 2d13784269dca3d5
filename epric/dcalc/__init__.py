"""Delay calculation through RC wires: Elmore and two-pole moment matching with Ceff."""
