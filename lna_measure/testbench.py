# ==========================================================================
# testbench.py    LNA testbench session with the production trim search
# ==========================================================================

import os
import re
from pathlib import Path

import numpy as np

from . import noise, rf, transient, trim

CODES = range(32)
TARGET_HZ = 2.44e9
TRIM_SWEEP = (1.2e9, 3.8e9, 131)
KICK_AT = 1e-9
LATE_START = 10e-9

# The late window runs 5 ns, from 10 to 15 ns after the kick, long enough
# for a full period of a mode down to 200 MHz. A 40 ps step cap keeps 10
# points a period at 2.44 GHz, and the step control shortens it wherever a
# mode rings.
RING_STOP = 15e-9
RING_STEP = 40e-12


class BenchError(RuntimeError):
    """The bench could not be set up or a figure could not be measured."""


def environment(name):
    value = os.environ.get(name)
    if value in (None, ""):
        raise BenchError(f"{name} is not set; run the bench through signoff")
    return value


def number(name):
    text = environment(name)
    try:
        return float(text)
    except ValueError:
        raise BenchError(f"{name} = {text!r} is not a number") from None


# KLU factors the extracted core's matrix faster than Sparse. ngspice 45
# runs no noise analysis on KLU, so noise_spectrum turns to Sparse for its
# sweep. The solver is chosen when the deck is read, and the option command
# can only turn a KLU deck to Sparse and back.
SOLVER = ".options klu"
_OPTIONS = re.compile(r"^\s*\.options?\b(.*)$", re.IGNORECASE | re.MULTILINE)


def uses_klu(text):
    """Whether a .option line of the deck turns KLU on."""
    return any("klu" in words.lower().split() for words in _OPTIONS.findall(text))


# A part's .param line may set a default for a parameter that a row's
# "at" also sets in the header. ngspice keeps the last definition, so the
# part's assignment is dropped and the run's value stands, as in
# signoff's own decks.
_PARAMETER_LINE = re.compile(r"^\s*\.param\b(.*)$", re.IGNORECASE)
_CONTINUATION = re.compile(r"^\s*\+(.*)$")
_ASSIGNMENT = re.compile(r"([A-Za-z_]\w*)\s*=\s*(\{[^}]*\}|'[^']*'|[^\s{']+)")


def header_parameters(header):
    """Names set by the header's own .param lines, in lower case."""
    path = Path(header)
    if not path.is_file():
        raise BenchError(f"header {path} is missing")
    names = set()
    for line in path.read_text().splitlines():
        match = _PARAMETER_LINE.match(line)
        if match:
            names.update(name.lower() for name, _ in _ASSIGNMENT.findall(match.group(1)))
    return names


def part_lines(text, taken):
    """A part's lines with the .param assignments of the names in taken left out."""
    lines, statement = [], None
    for line in text.splitlines() + [""]:
        more = _CONTINUATION.match(line)
        if statement is not None and more:
            statement.append(line)
            continue
        if statement is not None:
            lines.extend(_parameters_kept(statement, taken))
            statement = None
        if _PARAMETER_LINE.match(line):
            statement = [line]
        else:
            lines.append(line)
    return lines[:-1]


def _parameters_kept(statement, taken):
    """One .param statement (its line and continuations) less the names in taken."""
    body = " ".join([_PARAMETER_LINE.match(statement[0]).group(1)]
                    + [_CONTINUATION.match(line).group(1) for line in statement[1:]])
    assignments = _ASSIGNMENT.findall(body)
    if "=" in body and not assignments:
        raise BenchError(f"unreadable .param line: {statement[0].strip()}")
    kept = [f"{name}={value}" for name, value in assignments if name.lower() not in taken]
    if len(kept) == len(assignments):
        return statement
    if not kept:
        return [f"* set by the run: {' '.join(line.strip() for line in statement)}"]
    return [".param " + " ".join(kept)]


def netlist(header, cells, parts, root=".", extra=(), klu=True):
    """The whole deck: models and corner, the cells, the solver, then the bench parts."""
    taken = header_parameters(header)
    lines = ["* LNA testbench", f".include {Path(header).resolve()}", f".include {Path(cells).resolve()}"]
    if klu:
        lines.append(SOLVER)
    for part in parts:
        path = Path(root, part)
        if not path.is_file():
            raise BenchError(f"bench part {path} is missing")
        for line in part_lines(path.read_text(), taken):
            words = line.split()
            if words and words[0].lower() == ".include":
                included = Path(root, words[1].strip("\"'"))
                if not included.is_file():
                    raise BenchError(f"{path} includes {included}, which is missing")
                line = f".include {included.resolve()}"
            lines.append(line)
    lines.extend(extra)
    lines.append(".end")
    return "\n".join(lines)


TRIM_BITS = (4, 3, 2, 1, 0)
_SOURCE = re.compile(r"([ve])t([0-4])", re.IGNORECASE)
_USES_CODE = re.compile(r"\{[^}]*\bcode\b[^}]*\}", re.IGNORECASE)


def trim_sources(text):
    """The sources that drive T4 to T0 from the code, where a code change can alter them.

    A code change by alterparam needs a reset, which parses the whole deck
    again (about 0.8 s with the extracted core). Where the only elements
    that read the code are five steady sources VT4 to VT0 (value vdd times
    the bit) or ET4 to ET0 (gain the bit), the code is changed by altering
    them, and the operating point then starts from the last one. Returns
    {bit: (kind, name)}, or {} when the deck does not allow it.
    """
    found = {}
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].startswith(("*", ".")) or not _USES_CODE.search(line):
            continue
        match = _SOURCE.fullmatch(words[0])
        if not match or any(shape in line.lower() for shape in ("pwl", "pulse", "sin(", "exp(")):
            return {}
        if match.group(1).lower() == "v" and not _USES_CODE.search(line).group(0).replace(" ", "").lower().startswith("{vdd*"):
            return {}
        found[int(match.group(2))] = (match.group(1).lower(), words[0].lower())
    return found if sorted(found) == sorted(TRIM_BITS) and len({kind for kind, _ in found.values()}) == 1 else {}


class Testbench:
    __test__ = False

    """One ngspice start holding the whole LNA and its testbench parts."""

    def __init__(self, simulator, vdd, temp, trim_vdd, trim_temp, code_sources=None, klu=False):
        self.simulator = simulator
        self.klu = klu
        self.vdd, self.temp = vdd, temp
        self.trim_vdd, self.trim_temp = trim_vdd, trim_temp
        self.code = None
        self.code_sources = dict(code_sources or {})
        self.point = None
        self.at_trim = False

    @classmethod
    def from_environment(cls, simulator, parts, extra=()):
        text = netlist(environment("SIGNOFF_HEADER"), environment("SIGNOFF_NETLIST"), parts, extra=extra)
        simulator.load(text)
        return cls(simulator, number("SIGNOFF_VDD"), number("SIGNOFF_TEMP"),
                   number("SIGNOFF_TRIM_VDD"), number("SIGNOFF_TRIM_TEMP"), trim_sources(text),
                   uses_klu(text))

    # ----------------------------------------------------------------------
    # operating point
    # ----------------------------------------------------------------------
    def set_point(self, vdd, temp, code, **parameters):
        """reset brings back the deck's .temp, so the temperature goes last."""
        if code not in CODES:
            raise BenchError(f"trim code {code} is outside 0 to 31")
        run = self.simulator.command
        self.last_temp, self.last_parameters = temp, dict(parameters)
        run(f"alterparam vdd={vdd:g}")
        run(f"alterparam code={code:d}")
        for name, value in parameters.items():
            run(f"alterparam {name}={value:g}")
        run("reset")
        run(f"option temp={temp:g}")
        self.code = code
        self.point = vdd
        self.at_trim = False

    def switch_code(self, code):
        """Another code at the present point: the trim sources are altered
        where the deck allows it (trim_sources), else the point is set again.
        Only the code's sources change, so a set_point must come before any
        other parameter is changed."""
        if code not in CODES:
            raise BenchError(f"trim code {code} is outside 0 to 31")
        if self.point is None:
            raise BenchError("switch_code needs a point set first")
        if not self.code_sources:
            at_trim = self.at_trim
            self.set_point(self.point, self.last_temp, code, **self.last_parameters)
            self.at_trim = at_trim
            return
        for bit, (kind, name) in self.code_sources.items():
            on = (code >> bit) & 1
            if kind == "v":
                self.simulator.command(f"alter {name} dc = {self.point * on:g}")
            else:
                self.simulator.command(f"alter {name} gain = {on:d}")
        self.code = code

    def at_trim_point(self, code, **parameters):
        self.set_point(self.trim_vdd, self.trim_temp, code, **parameters)
        self.at_trim = True

    def at_corner(self, code, **parameters):
        self.set_point(self.vdd, self.temp, code, **parameters)

    # ----------------------------------------------------------------------
    # analyses
    # ----------------------------------------------------------------------
    def sparameters(self, start, stop, points, linear=True):
        sweep = "lin" if linear else "dec"
        self.simulator.command(f"sp {sweep} {points:d} {start:g} {stop:g}")
        frequency = np.real(self.simulator.vector("frequency"))
        names = ("s_1_1", "s_2_1", "s_1_2", "s_2_2")
        return frequency, {name: self.simulator.vector(name) for name in names}

    def noise_spectrum(self, output, source, start, stop, points):
        """Frequency and input-referred density (V/sqrt(Hz)) from a linear .noise sweep."""
        run = self.simulator.command
        if self.klu:
            run("option sparse")
        try:
            run(f"noise v({output}) {source} lin {points:d} {start:g} {stop:g}")
        finally:
            if self.klu:
                run("option klu")

        # The spectra are the plot before the integrated one that noise leaves current.
        integrated = self.simulator.plot_name()
        self.simulator.command(f"setplot noise{int(integrated[len('noise'):]) - 1}")
        return np.real(self.simulator.vector("frequency")), self.simulator.vector("inoise_spectrum")

    def noise_figure(self, output, source, f0, span=80e6, points=5):
        """Noise figure at f0 against the 290 K source, from .noise."""
        frequency, density = self.noise_spectrum(output, source, f0 - span / 2, f0 + span / 2, points)
        return noise.noise_figure_db(density, frequency=frequency, f0=f0)

    def noise_figure_curve(self, output, source, start, stop, points):
        """Frequencies and noise figure in dB against the 290 K source."""
        frequency, density = self.noise_spectrum(output, source, start, stop, points)
        return noise.noise_figure_curve_db(frequency, density)

    def ring_ratio(self, nodes, stop=RING_STOP, kick_at=KICK_AT, late_start=LATE_START):
        """Worst ring ratio over nodes after the kick that the deck's port carries."""
        self.simulator.command("save " + " ".join(f"v({node})" for node in nodes))
        self.simulator.command(f"tran 5p {stop:g} 0 {RING_STEP:g}")
        time = np.real(self.simulator.vector("time"))
        ratios = [transient.ring_ratio(time, np.real(self.simulator.vector(f"v({node})")),
                                       kick_at, late_start)
                  for node in nodes]
        return rf.worst(ratios, "max")

    def rollett_k_by_code(self, start, stop, per_decade, **parameters):
        """Smallest Rollett K over start to stop at every code, at the corner."""
        k = {}
        self.at_corner(CODES[0], **parameters)
        for code in CODES:
            self.switch_code(code)
            frequency, s = self.sparameters(start, stop, per_decade, linear=False)
            k[code] = rf.rollett_k_min(rf.two_port(frequency, s), start, stop)
            self.simulator.command("destroy all")
        return k

    def stability_by_code(self, start, stop, per_decade, **parameters):
        """Smallest K, smallest mu and largest |S22| over start to stop at every
        code, at the corner, all three from one sp a code."""
        figures = {}
        self.at_corner(CODES[0], **parameters)
        for code in CODES:
            self.switch_code(code)
            frequency, s = self.sparameters(start, stop, per_decade, linear=False)
            figures[code] = rf.stability(rf.two_port(frequency, s), start, stop)
            self.simulator.command("destroy all")
        return figures

    def rejection_db(self, source, output, f0, quiet=("v1",)):
        """How far below a 1 V tone on source the node output lies at f0, in dB.

        The deck holds source at ac 0. It is raised to 1 V and the quiet
        sources silenced for one AC point, and then all are put back.
        """
        run = self.simulator.command
        quiet = [name for name in quiet if name != source]
        run(f"alter @{source}[acmag]=1")
        for name in quiet:
            run(f"alter @{name}[acmag]=0")
        try:
            run(f"ac lin 1 {f0:g} {f0:g}")
            response = self.simulator.vector(f"v({output})")
        finally:
            run(f"alter @{source}[acmag]=0")
            for name in quiet:
                run(f"alter @{name}[acmag]=1")
        return rf.rejection_db(1.0, response)

    def impedance(self, probe, plus, minus, start, stop, per_decade, quiet=("v1",)):
        """|Z| between two nodes, driven by a current source of the deck.

        The deck holds probe at ac 0 and each source in quiet at ac 1. The
        probe is raised to 1 A and the quiet sources silenced for one AC
        sweep, and then all are put back. minus may be "0", the ground.
        """
        run = self.simulator.command
        run(f"alter @{probe}[acmag]=1")
        for source in quiet:
            run(f"alter @{source}[acmag]=0")
        try:
            run(f"ac dec {per_decade:d} {start:g} {stop:g}")
            frequency = np.real(self.simulator.vector("frequency"))
            z = self.simulator.vector(f"v({plus})")
            if minus != "0":
                z = z - self.simulator.vector(f"v({minus})")
        finally:
            run(f"alter @{probe}[acmag]=0")
            for source in quiet:
                run(f"alter @{source}[acmag]=1")
        return frequency, np.abs(z)

    def s21_peak(self, start, stop, points):
        frequency, s = self.sparameters(start, stop, points)
        found = rf.peak(frequency, s["s_2_1"])

        # Each sp plot of the whole LNA holds about 45 MB, so a search drops its plots.
        self.simulator.command("destroy all")
        return found

    def s21_at(self, frequencies):
        """Complex S21 at just the given frequencies, in rising order, from one sp."""
        frequencies = [float(value) for value in frequencies]
        if not frequencies or any(upper <= lower for lower, upper in zip(frequencies, frequencies[1:])):
            raise BenchError(f"the frequencies must rise: {frequencies}")
        if len(frequencies) > 2:
            raise BenchError(f"one sp reads at most two frequencies, {len(frequencies)} were asked")

        # ngspice 45 returns only the first point of a two-point lin sweep,
        # so two frequencies are read as the ends of a three-point sweep.
        points = 1 if len(frequencies) == 1 else 3
        self.simulator.command(f"sp lin {points} {frequencies[0]:.10g} {frequencies[-1]:.10g}")
        measured = np.real(self.simulator.vector("frequency"))
        s21 = self.simulator.vector("s_2_1")
        self.simulator.command("destroy all")
        if len(measured) != points or len(s21) != points:
            raise BenchError(f"sp read {len(measured)} points, the bench asked for {points}")
        ends = [0] if points == 1 else [0, -1]
        if not np.allclose(measured[ends], frequencies, rtol=1e-9, atol=0):
            raise BenchError(f"sp read S21 at {list(measured[ends])} Hz, the bench asked for {frequencies} Hz")
        return s21[ends]

    def trim(self, target=trim.RATIO_TARGET_DB, spread=trim.SPREAD, full=False):
        """Production trim: the code whose S21 ratio across 2.44 GHz at the
        trim point meets target (trim.choose_by_ratio).

        The ratio rises with the code near target, so the search bisects for
        the two codes that bracket it and then reads one more on each side
        (trim.search). A read ratio out of order stops the search, because
        the law it leans on no longer holds. full=True reads every code. The
        first code sets the trim point, and the others only switch the code.
        """
        frequencies = trim.rule_frequencies(TARGET_HZ, spread)

        def measure(code):
            if self.at_trim:
                self.switch_code(code)
            else:
                self.at_trim_point(code)
            below, above = self.s21_at(frequencies)
            return trim.ratio_db(below, above)

        self.at_trim = False
        if full:
            figures = {code: measure(code) for code in CODES}
        else:
            figures = trim.search(measure, CODES, target)
        chosen = trim.choose_by_ratio(figures, target)

        broken = [] if full else trim.out_of_order(figures, target)
        if broken:
            lower, upper = broken[0]
            raise BenchError(f"the S21 ratio does not rise with the code across {target:.3f} dB: code {lower} "
                             f"reads {figures[lower]:.4f} dB, code {upper} {figures[upper]:.4f} dB")
        return chosen, figures

    def trim_peak(self, code, sweep=TRIM_SWEEP):
        """True S21 peak of code at the trim point, from one sweep."""
        if self.at_trim:
            self.switch_code(code)
        else:
            self.at_trim_point(code)
        found = self.s21_peak(*sweep)
        if found.at_edge:
            raise BenchError(f"the S21 peak of code {code} lies at the sweep's edge ({found.frequency / 1e9:.3f} GHz)")
        return found
