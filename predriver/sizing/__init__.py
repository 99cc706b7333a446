"""Sizing from equations: each module gives one block's sizes and the figures it predicts."""
