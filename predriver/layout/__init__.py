"""Layout generators of bulwark-shift, drawn with klayout.db (tech.py holds the layers and rules)."""
