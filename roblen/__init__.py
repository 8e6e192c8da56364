"""Typed layout primitives for IHP SG13G2 1.2 V NMOS devices, and the blocks built from them."""

__version__ = "0.1.0"
