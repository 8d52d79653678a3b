"""Circuits: each cell's transistor netlist, written directly as a transistor table from its
logic, never read back from the layout. The CDL views and the LVS references are made from these."""
