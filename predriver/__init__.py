"""bulwark-shift sizes a floating high-side and low-side gate pre-driver on SKY130 and writes its netlist and layout."""
