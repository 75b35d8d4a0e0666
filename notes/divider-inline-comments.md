# Divider: end-of-line comments with '*' break ngspice subcircuit calls

The first netlist put the reason for each size after a '*' at the end of the device line. ngspice
takes '*' as a comment only at the start of a line, so on an X line the words after it became extra
nodes and parameters ("Mismatch: 0 formal but 6 actual params") and the deck did not load.

Fix: end-of-line comments in the divider use ';', which ngspice strips everywhere.

Run: first load of the divider deck at tt.
