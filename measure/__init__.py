"""Digrail testbench measurements."""
