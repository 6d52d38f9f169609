"""Graded layout labs built on the frost-trip library."""
