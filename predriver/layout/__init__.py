"""SKY130 layout generators, drawn with klayout.db."""
