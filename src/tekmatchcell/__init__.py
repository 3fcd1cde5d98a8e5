"""Matched layout primitives for SKY130."""
