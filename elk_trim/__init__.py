"""Sizing tool for the PDRO frequency reference."""
