"""Thin wrappers around the kit's tools, returning typed results."""
