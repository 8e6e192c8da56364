"""Typed layout primitives and the cells built from them."""
