"""Sizing from equations. Each module sizes one block and predicts its figures."""
