# ==========================================================================
# package.py    Trim, stability and match with the package in place
# ==========================================================================

import math
import os
import sys
from pathlib import Path

from lna_measure import rf, trim
from lna_measure.ngspice import Simulator
from lna_measure.testbench import CODES, TARGET_HZ, BenchError, Testbench

PARTS = ["benches/parts/package.spice"]
# The sweep ends on 20 GHz and starts just below 0.1 GHz, so that the
# judged band holds both ends.
PER_DECADE = 20
TOP = 20e9
BAND = (TOP / 10 ** (math.ceil(PER_DECADE * math.log10(TOP / 0.1e9)) / PER_DECADE), TOP)
RAIL_BAND = (0.1e9, 10e9)
RAIL_PER_DECADE = 50

# The package's own ground wire. At any other value the bench measures
# stability only, because the rows that sweep the ground read nothing else.
NOMINAL_NH = 0.2
GROUND_WIRES = ("lvss", "lvssi", "lvssd", "lvsso", "lvssdo")

# rail pairs at the die: figure, probe source, supply node, ground node
RAILS = (
    ("zrail",  "irail",  "die_vdd",              "die_vssd"),
    ("zrailg", "irailg", "die_vdd",              "die_vss"),
    ("zraili", "iraili", "xdut.xin.xstage.vddi", "die_vssi"),
    ("zrailo", "irailo", "die_vddo",             "die_vsso"),
)

# 1 V ripple on one board supply at a time, read at the board's load
RIPPLES = (
    ("vdd_rejection_db",  "vrip"),
    ("vddo_rejection_db", "vripo"),
)


def write_table(path, header, rows):
    with open(path, "w") as table:
        table.write(header + "\n")
        table.writelines(",".join(f"{value:.6g}" for value in row) + "\n" for row in rows)


def ground_nh():
    text = os.environ.get("SIGNOFF_GROUND_NH", "")
    if text == "":
        return NOMINAL_NH
    try:
        return float(text)
    except ValueError:
        raise BenchError(f"SIGNOFF_GROUND_NH = {text!r} is not a number") from None


def check_ground(bench, ground):
    """The header's .param comes before the deck's own, which wins, so the
    value is altered by the bench and read back from each wire."""
    for wire in GROUND_WIRES:
        bench.simulator.command(f"let wire_nh = @{wire}[inductance] * 1e9")
        value = float(bench.simulator.vector("wire_nh").real[0])
        if abs(value - ground) > 1e-6 * ground:
            raise BenchError(f"{wire.upper()} is {value:g} nH, the bench asked for {ground:g} nH")


def main():
    bench = Testbench.from_environment(Simulator(), PARTS)
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    ground = ground_nh()
    bench.simulator.command(f"alterparam ground_nh={ground:g}")
    nominal = abs(ground - NOMINAL_NH) < 1e-9

    # production trim, package in place
    if nominal:
        code, ratios = bench.trim()
        peak = bench.trim_peak(code)
        write_table(folder / "trim_ratios.csv", "code,ratio_db", ((number, ratios[number]) for number in sorted(ratios)))
        print(f"trim_code = {code}")
        print(f"peak_offset_mhz = {abs(peak.frequency - TARGET_HZ) / 1e6:.3f}")
        print(f"reserve_codes = {trim.reserve(code, CODES)}")

    # K, mu and |S22| at every code, at the corner
    figures = bench.stability_by_code(*BAND, PER_DECADE, ground_nh=ground)
    check_ground(bench, ground)
    print(f"ground_nh = {ground:g}")
    write_table(folder / "stability_by_code.csv", "code,k_min,mu_min,s22_max",
                ((number, *figures[number]) for number in CODES))
    for index, (name, sense) in enumerate((("k", "min"), ("mu", "min"), ("s22", "max"))):
        values = {number: figures[number][index] for number in CODES}
        pick = min if sense == "min" else max
        print(f"{name}_{sense}_code = {pick(values, key=values.get)}")
        print(f"{name}_{sense} = {rf.worst(values.values(), sense):.4f}")
    if not nominal:
        return 0

    # held code at the corner
    bench.at_corner(code, ground_nh=ground)
    frequency, s = bench.sparameters(TARGET_HZ - 10e6, TARGET_HZ + 10e6, 3)
    print(f"s21_db = {rf.db(rf.value_at(frequency, s['s_2_1'], TARGET_HZ)):.3f}")
    print(f"s11_db = {rf.db(rf.value_at(frequency, s['s_1_1'], TARGET_HZ)):.3f}")
    print(f"nf_db = {bench.noise_figure('p2', 'v1', TARGET_HZ):.3f}")

    # supply ripple at 2.44 GHz, held code
    for name, source in RIPPLES:
        print(f"{name} = {bench.rejection_db(source, 'p2', TARGET_HZ):.3f}")

    # rail impedance at the die, held code
    for name, probe, supply, ground_node in RAILS:
        frequency, z = bench.impedance(probe, supply, ground_node, *RAIL_BAND, RAIL_PER_DECADE)
        write_table(folder / f"{name}.csv", "frequency_hz,z_ohm", zip(frequency, z))
        worst = int(z.argmax())
        print(f"{name}_max_ohm = {z[worst]:.3f}")
        print(f"{name}_peak_ghz = {frequency[worst] / 1e9:.3f}")

    # kick at the held code, read at X and RFOUT
    print(f"ring_ratio = {bench.ring_ratio(('xdut.x', 'rfout')):.5f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
