"""The ngspice runner (a thin process pool, loud failures) and the deck templates."""
