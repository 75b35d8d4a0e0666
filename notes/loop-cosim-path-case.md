# d_cosim: the logic's path lost its capitals

A clean-clone run of CI in a folder named with capitals (/tmp/ci-clean.9XDDFl) stopped the loop bench
at tt with "coarse code does not raise the frequency": coarse 24 and 40 both ran at 4.51511 GHz, the
frequency with every bit 0. ngspice lowercases the quoted path in the d_cosim model's sim_args, so
Icarus could not open the logic ("/tmp/ci-clean.9xddfl/...: Unable to open input file"), the model
came up with no ports ("mismatched XSPICE/co-simulator input counts: 30/0") and every code bit
stayed low. A run in a lowercase path reads the same file without complaint, which is why earlier
CI runs passed.

Fix, in the loop bench:
- the compiled logic is copied into the run folder and named without a path, since ngspice runs
  every deck there;
- a deck whose log shows either message fails the bench at once, instead of running on without the
  logic.

Run: a two-source deck with the same d_cosim model, from folders with and without capitals: 30 and
14 ports found from the lowercase path and from the bare name, none from the path with capitals.
