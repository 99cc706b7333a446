"""Own layout and circuit checks that the signoff command does not make.

guard_ring: every deep n-well is ringed by a closed n-well ring, a closed n+ tap
ring tied to HB and a closed p+ substrate ring tied to GND (the statement of
work asks for a layout check that fails when the guard ring is removed, since
extraction gives R and C only).
"""
