"""Layout primitives on klayout.db for the sar10 analog core on sky130A."""
