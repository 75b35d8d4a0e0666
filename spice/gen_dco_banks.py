import math
import pathlib
import sys

BEGIN = "* BIT LINE DRIVERS"
END = "* END OF GENERATED BANKS"

COARSE_UNIT = "w=15u l=0.18u ng=15"
FINE_UNIT = "w=0.75u l=0.15u ng=1"
COARSE_REASON = "coarse unit: L 0.18 for on/off 2.0 at the tank swing, 12 fF step, 12.8 MHz"
FINE_REASON = "fine unit: 0.48 fF large-signal step, 0.53 MHz"

# driver widths in um (n, p): the same width per unit on every bit line, since a bit line
# grounded less well per unit gives its units a smaller step (0.23 against 0.24 fF at the
# fine MSB, a 0.6 LSB carry)
COARSE_DRIVERS = [(0.5 * 2 ** bit, 1.0 * 2 ** bit) for bit in range(6)]
FINE_DRIVERS = [(0.3 * 2 ** bit, 0.6 * 2 ** bit) for bit in range(8)]
# bit-line wire estimates in fF, by bit
COARSE_WIRE = [4, 5, 6, 8, 12, 20]
FINE_WIRE = [2, 2, 2, 3, 4, 5, 8, 14]


def fingers(width):
    return max(1, math.ceil(width / 2.0))


def bank_lines():
    lines = [BEGIN]
    banks = (("c", "bc", COARSE_DRIVERS, COARSE_WIRE, 6), ("f", "bf", FINE_DRIVERS, FINE_WIRE, 8))
    for code, line, drivers, wires, bits in banks:
        for bit in range(bits):
            wn, wp = drivers[bit]
            units = 2 ** bit
            lines.append(f"XMd{line}{bit}_n {line}{bit} {code}{bit} vss vss sg13_lv_nmos w={wn:g}u l=0.13u"
                         f" ng={fingers(wn)}    ; {2 * units} units, equal width per unit")
            lines.append(f"XMd{line}{bit}_p {line}{bit} {code}{bit} vdd vdd sg13_lv_pmos w={wp:g}u l=0.13u"
                         f" ng={fingers(wp)}    ; twice the n width")
            lines.append(f"Cw_{line}{bit} {line}{bit} vss {wires[bit]}f    ; wire estimate")
    lines.append("")
    for title, line, unit, reason, bits in (("COARSE BANK", "bc", COARSE_UNIT, COARSE_REASON, 6),
                                            ("FINE BANK", "bf", FINE_UNIT, FINE_REASON, 8)):
        lines.append(f"* {title}")
        for side in ("lp", "ln"):
            for bit in range(bits):
                for unit_index in range(2 ** bit):
                    comment = f"    ; {reason}" if bit == 0 else ""
                    lines.append(f"XV{line}{bit}_{side}_{unit_index} {line}{bit} {side} {line}{bit} vdd"
                                 f" sg13_lv_pmos {unit}{comment}")
        lines.append("")
    lines.append(END)
    return lines


def main(path):
    text = pathlib.Path(path).read_text().splitlines()
    start = text.index(BEGIN)
    stop = text.index(END)
    head = text[:start]
    tail = text[stop + 1:]
    pathlib.Path(path).write_text("\n".join(head + bank_lines() + tail) + "\n")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else str(pathlib.Path(__file__).with_name("dco_core.spice")))
