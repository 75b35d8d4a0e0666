# ophrys-txclk

ophrys-txclk is an integer-N all-digital PLL for IHP SG13G2. It multiplies a 156.25 MHz reference by 32
and makes the 5.000 GHz half-rate clock of a 10 Gb/s serial-link transmitter, from 1.2 V ± 5 % over
−40 to 125 °C. The oscillator is an LC DCO tuned by binary-weighted banks of sg13_lv PMOS varactors in
inversion mode, with their bulk at vdd and their bit lines driven rail to rail, so that no switch sits
in series with the tank. A 12-stage vernier TDC behind a tri-state PFD compares the divided clock with
the halved reference, and SystemVerilog logic at 78.125 MHz closes the loop.

```
 ref_in 156.25 MHz ─► tdc: ref buffer, ÷2 ─► clk_ref2 78.125 MHz ─────────────┐
                      PFD ─► 12-stage vernier ─► q[11:0], lead ─► logic: decode, PI filter
         div64 ─────► (clk_ref2 against div64)                          │ coarse[5:0], fine[7:0]
   ┌──────────────┐                                          ┌──────────▼──────────┐
   │ divider      │◄── tank lp/ln ◄──────────────────────────┤ dco_core            ├── coil (pi model)
   │ CML ÷2, TSPC │   div32, div64                           │ pair, tail, banks   │
   └──────────────┘                                          └──────────┬──────────┘
   ┌──────────────┐ ib_dco, ib_div, ib_buf                   ┌──────────▼──────────┐
   │ bias         ├─────────────────────────────────────────►│ outbuf              ├─► clk_p, clk_n
   └──────────────┘                                          └─────────────────────┘
```

## Results

RESULTS_TABLE

## Blocks

| block | file | contents |
|---|---|---|
| dco_core | spice/dco_core.spice | complementary cross-coupled pair, NMOS tail, 6 b coarse and 8 b fine varactor banks (636 unit instances), bit-line inverters |
| coil | spice/coil.spice | floating differential pi model, L = 0.9 nH, Q = 10 or 12 at 5 GHz (not a drawn block) |
| divider | spice/divider.spice | CML ÷2, CML-to-CMOS, five TSPC ÷2 stages, div32 and div64 |
| tdc | spice/tdc.spice | always-on reference buffer and ÷2, tri-state PFD of kit flip-flops, 12-stage vernier with an arbiter per stage |
| bias | spice/bias.spice | self-biased reference with an rppd resistor and a start-up branch |
| outbuf | spice/outbuf.spice | CML buffer, CML-to-CMOS, drivers for 50 fF + 20 fF per output |
| logic | rtl/ | TDC decode and PI filter that act during a locked run |

## Running it

The main job, the typical-corner loop on transistors with its table of figures:

    make all && signoff sim signoff/txclk.toml loop --corner tt

The tests, as CI runs them (every configuration in signoff/, whole, then the pending list):

    .ci/run

The tools it needs are ngspice 45 with its d_cosim code model and the Icarus shim, Icarus Verilog,
OpenVAF, Yosys, GNU make, Python 3.11 with NumPy (installed by .ci/run into build/venv), the IHP SG13G2
kit under $PDK_ROOT, and `signoff`, the project's sign-off command. The last line of `signoff run` is
its verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands
in the pending list, signoff/pending, which gives the reason for each row and lists every part of the
specification that is not built yet.

CI_TIMES
