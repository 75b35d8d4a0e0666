# DCO supply pushing over the corners (open at the crossings)

## Cause
In the first cut the tail sat in triode and the PMOS pair ran straight from vdd. A supply step
raised the tail current, the swing and the tank common mode together, and the varactors'
large-signal capacitance followed all three: about -110 MHz/V at tt.

## Fix
The redesigned core keeps the tail in saturation, so the current no longer follows the supply,
and the common-mode target is vdd less a fixed drop, filtered to vdd, so that the on-state
varactors, whose bit lines and wells sit at vdd, see the same bias at any supply.

Pushing at coarse 32, fine 128, from two 24 ns runs at vdd and vdd + 30 mV on every supply of
the deck, frequency over 16 to 24 ns (the fixed 8 ps step cancels trap's error in the
difference):

| corner | frequency (GHz) | pushing (MHz/V) |
|---|---|---|
| tt | 4.817 | -12.6 |
| ss_hot | 4.857 | +11.7 |
| ff_cold | 4.733 | -6.2 |
| ss, -40 C, 1.14 V | 4.974 | +90.9 |
| ff, 125 C, 1.14 V | 4.698 | -50.6 |

The three CI corners are within the plan's 20 MHz/V. The two crossings are not. At ss, -40 C the
header is fully on, so the common mode rises with the supply only through the pair, and at
ff, 125 C the loop sits at the edge of its limit. We have not traced which part moves the
frequency there.

The DCO bench measures pushing at the code nearest 5 GHz, the code the loop runs at, from a pair of
transients at vdd and vdd + 30 mV on every supply (core, bit-line drivers, bias, divider, buffer),
each read over 13 to 16 ns:

| corner | code | frequency (GHz) | pushing (MHz/V) |
|---|---|---|---|
| tt | 41/135 | 4.99947 | +33.0 |
| ss_hot | 39/120 | 5.00114 | +25.7 |
| ff_cold | 46/128 | 4.99881 | +76.9 |
| ss, -40 C, 1.14 V | 31/140 | 5.00290 | +106.2 |
| ff, 125 C, 1.14 V | 48/117 | 5.00129 | -10.6 |

Near 5 GHz more coarse units sit in their high-capacitance state than at 32/128, and the fine
drivers' supply alone moves the frequency by 98 to 166 MHz/V (bench figure fine_supply_mhz_v), so
the figure at the loop's own code is larger than at mid code, and larger at every corner but
ff, 125 C than the plan's 20 MHz/V. It is about a third of the first cut's figure at tt. The spur budget
that uses it comes with the noise budget.

## Runs
Scratch transients of dco_core, bias and coil in run folder p2a (t_L6b_*_2_10 and
t_L6b_*_2_10_dv30).
The second table is from `signoff sim signoff/txclk.toml dco --samples 0` at commit 4e8d380
(schematic), with `--at` for the crossings.

## Pushing split by path at ff_cold and at ss, -40 C, 1.14 V

We split the 30 mV step among its paths with scratch copies of the bench's centre decks, at the code
nearest 5 GHz (46/128 at ff_cold, 31/140 at ss, -40 C, 1.14 V). In the copies the bit-line drivers'
PMOS supply, their NMOS source, the varactor wells, the rest of dco_core's vdd, the bias block and
the divider with the output buffer each have their own source, and a 0 V probe sits in the tail.
Every run is one 16 ns transient at 4 ps with the bench's pause at 14.5 ns and no extension, read
with the bench's trap-corrected frequency over 13 to 16 ns. The reference runs repeat the bench's
figures (4.99881 and 5.00290 GHz, +76.9 and +106.3 MHz/V). Each shift is taken against the reference
run of the same netlist. Tail is XMtail's drain current (without the ideal source in tailplus_base), and swing is half the
differential peak to peak. The runs with ideal sources (all_ideal_ib, tailplus, vbnshift and the
fix runs, whose gate bias comes from a VCVS on cms through a 0.2 ns RC) are diagnoses, not
circuits.

ff_cold, code 46/128:

| run | raised by 30 mV | shift (MHz) | pushing (MHz/V) | tank CM (V) | swing (V) | tail (mA) | V_SD of XMtop (V) | gtop (V) |
|---|---|---|---|---|---|---|---|---|
| base | nothing (reference at vdd) | at 4.99881 GHz |  | 0.6034 | 0.8411 | 2.784 | 0.195 | 0.560 |
| all | every supply, as the bench | +2.31 | +77 | 0.6242 | 0.8546 | 2.831 | 0.201 | 0.590 |
| core_pin | dco_core's vdd pin | +6.34 | +211 | 0.6272 | 0.8527 | 2.818 | 0.198 | 0.590 |
| bias_only | bias block | -3.94 | -131 | 0.6004 | 0.8423 | 2.799 | 0.197 | 0.560 |
| rest_only | divider and outbuf | -0.02 | -1 | 0.6033 | 0.8411 | 2.784 | 0.195 | 0.560 |
| all_ideal_ib | every supply, ib_dco from an ideal source | +6.46 | +215 | 0.6271 | 0.8524 | 2.818 | 0.199 | 0.590 |
| core_analog | dco_core's vdd with bit-line drivers and wells held | +20.58 | +686 | 0.6271 | 0.8546 | 2.816 | 0.198 | 0.589 |
| lines_only | bit-line drivers' PMOS supply (high lines) | -17.18 | -573 | 0.6034 | 0.8390 | 2.787 | 0.196 | 0.560 |
| lowlines_base | bit-line drivers' NMOS source (low lines) | -4.96 | -165 | 0.6033 | 0.8403 | 2.786 | 0.195 | 0.560 |
| wells_only | varactor wells | +3.93 | +131 | 0.6033 | 0.8416 | 2.784 | 0.195 | 0.560 |
| tailplus_base | nothing, tail current 1 % up (ideal source) | -1.39 | -46 | 0.6029 | 0.8458 | 2.781 | 0.194 | 0.558 |
| vbnshift_all | every supply, NMOS gate bias raised by the CM rise | -5.58 | -186 | 0.6240 | 0.8519 | 2.848 | 0.201 | 0.589 |
| fix2_all | every supply, ib_dco ideal, CM target vdd - constant, NMOS gate bias = CM + constant | +3.69 | +123 | 0.6331 | 0.8542 | 2.841 | 0.192 | 0.585 |
| fix3_all | as fix2_all with the low bit lines raised as well | -1.24 | -41 | 0.6331 | 0.8534 | 2.841 | 0.192 | 0.585 |
| fix1_all | every supply, NMOS gate bias = CM + constant | -2.14 | -71 | 0.6241 | 0.8531 | 2.840 | 0.201 | 0.589 |
| fix4_all | every supply, NMOS gate bias = 0.7 CM + constant | +0.22 | +7 | 0.6242 | 0.8539 | 2.835 | 0.201 | 0.589 |

ss, -40 C, 1.14 V, code 31/140:

| run | raised by 30 mV | shift (MHz) | pushing (MHz/V) | tank CM (V) | swing (V) | tail (mA) | V_SD of XMtop (V) | gtop (V) |
|---|---|---|---|---|---|---|---|---|
| base | nothing (reference at vdd) | at 5.00290 GHz |  | 0.5183 | 0.7651 | 2.242 | 0.101 | 0.247 |
| all | every supply, as the bench | +3.19 | +106 | 0.5428 | 0.7841 | 2.292 | 0.105 | 0.279 |
| core_pin | dco_core's vdd pin | +8.53 | +284 | 0.5458 | 0.7818 | 2.279 | 0.103 | 0.276 |
| bias_only | bias block | -5.64 | -188 | 0.5152 | 0.7669 | 2.256 | 0.103 | 0.250 |
| rest_only | divider and outbuf | +0.26 | +9 | 0.5183 | 0.7655 | 2.242 | 0.101 | 0.247 |
| all_ideal_ib | every supply, ib_dco from an ideal source | +9.02 | +301 | 0.5458 | 0.7821 | 2.279 | 0.103 | 0.276 |
| core_analog | dco_core's vdd with bit-line drivers and wells held | +38.58 | +1286 | 0.5460 | 0.7860 | 2.275 | 0.103 | 0.277 |
| lines_only | bit-line drivers' PMOS supply (high lines) | -36.15 | -1205 | 0.5180 | 0.7598 | 2.243 | 0.100 | 0.246 |
| lowlines_base | bit-line drivers' NMOS source (low lines) | -3.17 | -106 | 0.5183 | 0.7645 | 2.242 | 0.101 | 0.247 |
| wells_only | varactor wells | +6.31 | +210 | 0.5183 | 0.7660 | 2.240 | 0.101 | 0.247 |
| tailplus_base | nothing, tail current 1 % up (ideal source) | -1.41 | -47 | 0.5176 | 0.7696 | 2.238 | 0.101 | 0.245 |
| vbnshift_all | every supply, NMOS gate bias raised by the CM rise | -8.15 | -272 | 0.5420 | 0.7814 | 2.311 | 0.105 | 0.277 |
| fix2_all | every supply, ib_dco ideal, CM target vdd - constant, NMOS gate bias = CM + constant | +4.77 | +159 | 0.5500 | 0.7830 | 2.300 | 0.097 | 0.262 |
| fix3_all | as fix2_all with the low bit lines raised as well | +1.62 | +54 | 0.5500 | 0.7824 | 2.299 | 0.097 | 0.262 |
| fix1_all | every supply, NMOS gate bias = CM + constant | -3.30 | -110 | 0.5422 | 0.7825 | 2.303 | 0.105 | 0.278 |
| fix4_all | every supply, NMOS gate bias = 0.7 CM + constant | -0.02 | -1 | 0.5425 | 0.7832 | 2.298 | 0.105 | 0.279 |

The runs show the following.

- The step acts through dco_core's own vdd pin (+211 and +284 MHz/V alone). The bias block takes 131
  and 188 MHz/V off, because ib_dco rises by 0.65 and 0.9 %, which lowers vtarget by 3 to 4 mV
  through XMk and XRk and raises the tail by 0.5 and 0.6 %. The divider and the output buffer add
  less than 10 MHz/V.
- Inside dco_core the terms are large and of both signs. The high bit lines alone give -573 and
  -1205 MHz/V, the wells +131 and +210, the low bit lines -165 and -106, and the rest of the core
  with lines and wells held +686 and +1286.
- The tank common mode follows the supply by 0.70 at ff_cold and by 0.82 at ss, -40 C. At ff_cold
  the loop regulates, but vtarget rises by only 0.78 of the step while ib_dco stays put, which we
  take to be XMk's output conductance, and the bias path takes 3 mV more. At ss, -40 C the header is
  nearly fully on (cms 44 mV below vtarget), and the common mode follows top less the pair's Vsg.
- The NMOS gate bias vbn comes from a ground-referenced replica and rises by only 9 to 10 mV, so the
  gates fall by 12 to 14 mV against the tank. Raising vbn by the common-mode rise on top of the full
  step moves the frequency by -0.38 and -0.46 MHz per mV of vbn, which makes this the largest term
  that raises the frequency with the supply, about +150 and +220 MHz/V. The low bit lines, held at
  ground while the common mode rises, add about +115 and +85 MHz/V.
- Against these stand the high bit lines, which gain drive against the lagging common mode (about
  -175 and -220 MHz/V), and the tail current, which rises by 1.7 and 2.3 % at -1.4 MHz per % (about
  -80 and -105 MHz/V). The wells add about +40. The linear sum gives +1.6 and +0.7 MHz against the
  measured +2.3 and +3.2 MHz. We did not split the remainder at ss, -40 C further.

The mechanism is the same at both corners. The tank common mode moves between references tied to vdd
(high bit lines, wells, the common-mode target) and references tied to ground (low bit lines, the
NMOS gate bias, the tail). The net rise comes from the NMOS gate bias, and it is larger at
ss, -40 C, where the bank's sensitivity to its bias is twice that at ff_cold. Making the tank follow the
supply exactly (fix2) makes pushing worse, as does holding ib_dco alone, because the
ground-referenced terms are then no longer offset.

## Proposed change (not made)

We propose to tie the NMOS gate bias partly to the tank common mode, so that vbn rises by about 0.65
of the common-mode rise instead of the replica's 0.41 to 0.56. One way is a follower of cms,
filtered like vgate, and the present replica follower feeding XRb1 and XRb2 through a matched
resistor split of about 0.65 to 0.35, with the replica re-centred so that vbn in oscillation stays
where it is. With vbn = 0.7 of the common mode plus a constant, ideal, the five cases give:

| corner | bench now (MHz/V) | vbn rise over CM rise now | vbn = 0.7 CM + constant (MHz/V) |
|---|---|---|---|
| tt | +33.0 | 0.46 | -29.5 |
| ss_hot | +25.7 | 0.51 | -21.5 |
| ff_cold | +76.9 | 0.43 | +7.4 |
| ss, -40 C, 1.14 V | +106.3 | 0.41 | -0.6 |
| ff, 125 C, 1.14 V | -10.6 | 0.56 | -22.3 |

Pushing is linear in the weight (at 1.0 the cold corners give -71 and -110 against -70 and -111 from
the line), so a weight of 0.655 should give about +19 (ff_cold), +16 (ss, -40 C), -18 (tt), -10
(ss_hot) and -18 MHz/V (ff, 125 C). The margin is thin. The change balances the terms rather than
removing them, and by the same lines all five cases stay within 20 MHz/V only for weights from 0.651
to 0.663. The weight has to come from a resistor ratio, and the window has to be widened before this
is a design, for instance by making the tail current follow the supply less (it rises 1.7 to 2.3 %
for 30 mV), which we have not tried.

The expected costs are these.

- Start-up gain. The gain deck holds the tank at its rest common mode, 29 to 37 mV below the
  oscillating one at ss_hot and 9 to 11 mV below at ff, 125 C, so vbn would sit 6 to 24 mV lower at
  start-up than in oscillation. The gain decks run with vbn shifted give, all bits 0 at Q = 10,
  2.063 and 2.061 at -20 mV, 2.043 and 2.029 at +20 mV, 2.018 and 1.999 at +40 mV (now 2.057 and
  2.049, ss_hot and ff, 125 C). The change costs no gain as long as vbn in oscillation keeps its
  value, and a realised circuit must keep vbn within about +35 mV of today's at the hot 1.14 V
  corners.
- Core current. At nominal supply it does not change. At vdd + 30 mV the tail rises 4 uA more than
  now at ff_cold (2.835 against 2.831 mA), so the 2.98 mA figure, from all bits 0 at vdd, stays.

We did not run a realised circuit, the full bench, other codes (the high and low lines' shares
change with the code), the noise and 2f ripple that a cms follower brings onto the gates, and
start-up transients with the change.

These are scratch runs. Their decks and waveforms are in run folder p2f (ff_cold, ss_cold, tt,
ss_hot and ff_hot), built by make_decks.py and variant.py from the bench's decks of commit 4e8d380
and read by table.py. The start-up gain decks with vbn shifted are gain_vbn*.cir in ss_hot and
ff_hot.
