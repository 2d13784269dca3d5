"""CharLib as a peer: its own venv, our patches, its output made comparable."""
