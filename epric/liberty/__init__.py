"""Liberty: write one cell and merge, read tables back, edit (planted faults), compare two libraries (one engine; `when` matched by meaning)."""
