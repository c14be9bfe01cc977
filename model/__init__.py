"""Behavioural model of BILT, with its parameters taken from block simulations at one corner."""
