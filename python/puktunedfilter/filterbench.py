# ------------------------------------------------------------------------------
# filterbench.py  whole-filter bench in one ngspice session
# ------------------------------------------------------------------------------
"""The whole filter on transistors, driven as the tester and the ADC see it.

The trim code is searched at 27 C and 1.8 V for the session's process and
mismatch sample, then held while supply and temperature move to the point
under test. The cutoff, gain and Q come from a small-signal sweep around the
settled operating point, and the trim decisions from a 10 MHz tone. The
code found in the 10 MHz mode is held for the 5 MHz mode too.
"""

import os
import pathlib

import numpy as np

from .netlist import instances, read_subcircuits
from .ngspice import Session, SimulationError
from .phase import tone_phase
from .trim import BITS, search

ROOT = pathlib.Path(__file__).resolve().parents[2]

TRIM_VDD = 1.8
VCM = 1.0
TRIM_TEMP = 27.0
TONE_HZ = 10e6
RESET_CODE = 13
REJECTION_HZ = 1e6

# The DC equations have a second solution, with vctl far above its tuned value
# and every common mode high. A transient started from that whole state returns
# to the tuned state, so it is not stable, but the operating-point solver lands
# on it at some corners. The deck's nodesets steer the solver, and every
# operating point is checked against the master's output common mode.
MASTER_CM_TOLERANCE = 0.15

# the divider's p-diffusion, moved apart from res_high_po by the divider bench
# and found by its model in the master's netlist: one device a leg in the
# schematic, two segments a leg as drawn
DIVIDER_MODEL = "sky130_fd_pr__res_generic_pd__hv"
DIVIDER_PIECES = (2, 4)

# Tester tone: 100 mV peak differential at the source. The response settles
# with a 22 ns time constant, so two cycles leave e^-9 of the start, and 50
# points a cycle read the phase within 0.1 deg of 100 points (0.08 deg at tt
# on the extracted core) in a third of the time. Three cycles, the fewest
# that the phase fit takes, read it within 0.001 deg of four (tt, extracted
# core, codes 8 to 16).
PHASE_AMPLITUDE = 0.1
PHASE_SETTLE_CYCLES = 2
PHASE_FIT_CYCLES = 3
PHASE_POINTS_PER_CYCLE = 50

DECK = """* puktunedfilter whole-filter bench
.include {header}
.include {netlist}
.include {root}/benches/fixture.spice
.options reltol=1e-4 vntol=1e-7 abstol=1e-13
vsupply vdd 0 dc {vdd}
xdut vdd vss inp inn outp outn vcm refp refn ibias t0 t1 t2 t3 t4 vctl pd bw5 puktunedfilter
.nodeset v(vctl)=0.74 v(xdut.vbns)=0.93 v(xdut.mp)={vcm} v(xdut.mn)={vcm}
+ v(outp)={vcm} v(outn)={vcm} v(xdut.{node1}p)={vcm} v(xdut.{node1}n)={vcm}
.end
"""


class Conditions:
    """Corner, supply, temperature and sample from signoff's environment."""

    def __init__(self, environ=None):
        environ = os.environ if environ is None else environ
        missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR",
                                     "SIGNOFF_VDD", "SIGNOFF_TEMP") if not environ.get(name)]
        if missing:
            raise SimulationError("not run by signoff: %s unset" % ", ".join(missing))
        self.header = environ["SIGNOFF_HEADER"]
        self.netlist = environ["SIGNOFF_NETLIST"]
        self.folder = pathlib.Path(environ["SIGNOFF_DIR"])
        self.vdd = float(environ["SIGNOFF_VDD"])
        self.temp = float(environ["SIGNOFF_TEMP"])
        self.corner = environ.get("SIGNOFF_CORNER", "")
        self.pdiff = _factor(environ, "SIGNOFF_PDIFF")


def _factor(environ, name):
    text = environ.get(name, "1")
    try:
        value = float(text)
    except ValueError:
        raise SimulationError("%s is not a number: %r" % (name, text)) from None
    if not 0.5 <= value <= 2.0:
        raise SimulationError("%s = %g is outside 0.5 to 2" % (name, value))
    return value


def node1_path(netlist):
    """Path of node 1 below the filter, without its side.

    A flat extraction of the whole macro names the core's inner nets
    xcore_NET; otherwise the core is an instance of its own."""
    return "xcore_n1" if "puktunedfilter" in read_subcircuits([netlist]) else "xcore.n1"


def divider_legs(netlist):
    """ngspice paths of the resistors inside the divider's p-diffusion pieces.

    The master comes from signoff's netlist where it is drawn, else from its
    schematic, which the bench includes as a level above the cells."""
    subcircuits = read_subcircuits([netlist])
    if "master" not in subcircuits:
        subcircuits = read_subcircuits([ROOT / "spice" / "master.spice"])
    legs = instances(subcircuits, "master", DIVIDER_MODEL)
    if len(legs) not in DIVIDER_PIECES:
        raise SimulationError("the master holds %d %s pieces, %s expected"
                              % (len(legs), DIVIDER_MODEL, " or ".join(map(str, DIVIDER_PIECES))))
    return ["xdut.xmaster.%s.r0" % leg for leg in legs]


class FilterBench:
    def __init__(self, conditions):
        self.conditions = conditions
        deck = conditions.folder / "filter.sp"
        deck.write_text(DECK.format(header=conditions.header, netlist=conditions.netlist,
                                    root=ROOT, vdd=TRIM_VDD, vcm=VCM,
                                    node1=node1_path(conditions.netlist)))
        self.session = Session(conditions.folder / "ngspice.log")
        self.session.load(deck)
        if conditions.pdiff != 1.0:
            self.scale_divider(conditions.pdiff)
        self.vdd = TRIM_VDD
        self.code = RESET_CODE
        self.bw5 = False
        self.apply(TRIM_VDD, TRIM_TEMP, RESET_CODE)

    # --------------------------------------------------------------------------
    # Settings
    # --------------------------------------------------------------------------

    def apply(self, vdd=None, temp=None, code=None):
        if vdd is not None:
            self.vdd = vdd
            self.session.alter("vsupply", vdd)
        if temp is not None:
            self.session.temperature(temp)
        if code is not None:
            if not 0 <= code < (1 << BITS):
                raise ValueError("trim code %r out of range" % code)
            self.code = code
        for bit in range(BITS):
            level = self.vdd if (self.code >> bit) & 1 else 0.0
            self.session.alter("vt%d" % bit, level)
        self._drive_mode()
        self.check_operating_point(VCM)

    def mode(self, bw5):
        """Cutoff mode, held at its level for operating points and transients alike.

        A failed operating point silently becomes a transient one, so the pin
        is read back after it.
        """
        self.bw5 = bool(bw5)
        self._drive_mode()
        self.check_operating_point(VCM)
        self.session.command("let mode_pin = v(bw5)")
        level = self.session.value("mode_pin").real
        if abs(level - (self.vdd if self.bw5 else 0.0)) > 0.1 * self.vdd:
            raise SimulationError("bw5 reads %.3f V at the pin in the %s mode"
                                  % (level, "5 MHz" if self.bw5 else "10 MHz"))

    def _drive_mode(self):
        level = self.vdd if self.bw5 else 0.0
        self.session.alter("vbw5", level)
        self.session.command("alter @vbw5[pwl] = [ 0 %.6g 1 %.6g ]" % (level, level))

    def check_operating_point(self, vcm):
        """Fail on the solver's untuned solution rather than measure it."""
        self.session.run("op")
        self.session.command("let master_cm = (v(xdut.mp) + v(xdut.mn))/2")
        master_cm = self.session.value("master_cm").real
        self.session.command("let control = v(vctl)")
        control = self.session.value("control").real
        if not abs(master_cm - vcm) <= MASTER_CM_TOLERANCE:
            raise SimulationError("operating point off the tuned state: master common mode %.3f V "
                                  "against %.3f V, vctl %.3f V" % (master_cm, vcm, control))
        return control

    def scale_divider(self, factor):
        """Move the p-diffusion legs alone, as a process spread the kit's corners lack."""
        for leg in divider_legs(self.conditions.netlist):
            self.session.command("let leg_ohm = @r.%s[resistance]" % leg)
            nominal = self.session.value("leg_ohm").real
            self.session.command("alter @r.%s[resistance] = %.9g" % (leg, nominal * factor))

    def tone(self, amplitude, frequency):
        for source, sign in (("vsigp", 1), ("vsign", -1)):
            self.session.command("alter @%s[sin] = [ 0 %.9g %.9g 0 ]"
                                 % (source, sign * amplitude / 2, frequency))

    # --------------------------------------------------------------------------
    # Measurements
    # --------------------------------------------------------------------------

    def transient(self, frequency, settle_cycles, record_cycles, points_per_cycle):
        period = 1.0 / frequency
        stop = (settle_cycles + record_cycles) * period
        step = period / points_per_cycle
        self.session.run("tran %.6g %.6g 0 %.6g" % (step, stop, step))
        time = self.session.vector("time").real
        source = (self.session.vector("v(sigp)") - self.session.vector("v(sign)")).real
        output = (self.session.vector("v(outp)") - self.session.vector("v(outn)")).real
        keep = time >= settle_cycles * period - 2 * step
        return time[keep], source[keep], output[keep]

    def phase(self, frequency=TONE_HZ):
        """The tester's measurement: output phase against the source tone."""
        self.tone(PHASE_AMPLITUDE, frequency)
        time, source, output = self.transient(frequency, PHASE_SETTLE_CYCLES,
                                              PHASE_FIT_CYCLES, PHASE_POINTS_PER_CYCLE)
        lead, _ = tone_phase(time, source, output, frequency, cycles=PHASE_FIT_CYCLES)
        return lead

    def trim(self):
        """Search the code at 27 C and 1.8 V, as production does, and hold it."""
        self.apply(TRIM_VDD, TRIM_TEMP)

        def measure(code):
            self.apply(code=code)
            return self.phase(TONE_HZ)

        result = search(measure)
        self.apply(code=result.code)
        return result

    def output_offset(self):
        """Differential output at the operating point, in volts."""
        self.check_operating_point(VCM)
        self.session.command("let offset = v(outp) - v(outn)")
        return self.session.value("offset").real

    def supply_rejection(self, frequency=REJECTION_HZ):
        """vdd to the differential output at one frequency, in dB of rejection."""
        drive = {"vsupply": 1.0, "vsigp": 0.0, "vsign": 0.0}
        held = {}
        for name in drive:
            self.session.command("let magnitude = @%s[acmag]" % name)
            held[name] = self.session.value("magnitude").real
        try:
            for name, magnitude in drive.items():
                self.session.command("alter @%s[acmag] = %g" % (name, magnitude))
            self.session.run("ac lin 1 %.6g %.6g" % (frequency, frequency))
            self.session.command("let supply_gain = abs(v(outp) - v(outn))")
            gain = self.session.value("supply_gain").real
        finally:
            for name, magnitude in held.items():
                self.session.command("alter @%s[acmag] = %.9g" % (name, magnitude))
        return rejection_db(gain)

    def response(self, start=1e5, stop=5e8, points_per_decade=200):
        self.session.run("ac dec %d %.6g %.6g" % (points_per_decade, start, stop))
        frequency = self.session.vector("frequency").real
        output = self.session.vector("v(outp)") - self.session.vector("v(outn)")
        source = self.session.vector("v(sigp)") - self.session.vector("v(sign)")
        return frequency, output / source


def response_figures(frequency, transfer):
    """Cutoff, gain and Q from a sweep, and the shape against the ideal Butterworth."""
    frequency = np.asarray(frequency, dtype=float)
    transfer = np.asarray(transfer, dtype=complex)
    if frequency.size < 10 or np.any(np.diff(frequency) <= 0):
        raise SimulationError("the sweep is too short or not rising")
    if not np.all(np.isfinite(transfer)):
        raise SimulationError("the sweep holds a value that is not a number")
    if frequency[0] > 1.0001e5:
        raise SimulationError("the sweep must start at 100 kHz or below")

    magnitude = np.abs(transfer)
    passband = np.interp(np.log(1e5), np.log(frequency), magnitude)
    gain_db = 20 * np.log10(passband)

    f3db = _crossing(frequency, magnitude / passband - 1 / np.sqrt(2))
    phase = np.degrees(np.unwrap(np.angle(transfer)))
    phase = phase - 360.0 * np.round(phase[0] / 360.0)
    if abs(phase[0]) > 45.0:
        raise SimulationError("the output is inverted or shifted (%.1f deg at %.3g Hz)"
                              % (phase[0], frequency[0]))
    f90 = _crossing(frequency, phase + 90.0)
    q = np.interp(np.log(f90), np.log(frequency), magnitude) / passband
    figures = {"f3db_mhz": f3db / 1e6, "f90_mhz": f90 / 1e6, "gain_db": gain_db, "q": q}
    figures.update(butterworth_figures(frequency, magnitude / passband, f3db))
    return figures


# shape points, in multiples of the measured cutoff
BUTTERWORTH_POINTS = (("half", 0.5), ("2fc", 2.0), ("4fc", 4.0), ("10fc", 10.0))
STOPBAND_RATIO = 10.0


def butterworth_figures(frequency, relative, f3db):
    """Level against the second-order Butterworth at the same cutoff, in dB.

    Positive where the filter attenuates less than the ideal. The sweep must
    reach the last point, because a level read beyond it would be a guess.
    """
    last = max(ratio for _, ratio in BUTTERWORTH_POINTS) * f3db
    if frequency[-1] < last * (1 - 1e-9):
        raise SimulationError("the sweep stops at %.4g Hz, short of 10 fc (%.4g Hz)"
                              % (frequency[-1], last))
    level_db = 20 * np.log10(relative)

    def level(ratio):
        return float(np.interp(np.log(ratio * f3db), np.log(frequency), level_db))

    figures = {}
    for name, ratio in BUTTERWORTH_POINTS:
        figures["ideal_%s_db" % name] = level(ratio) + 10 * np.log10(1 + ratio ** 4)
    figures["atten_10fc_db"] = -level(STOPBAND_RATIO)
    return figures


def rejection_db(gain):
    """Rejection in dB of a path with this magnitude of gain."""
    gain = float(gain)
    if not np.isfinite(gain) or gain <= 0:
        raise SimulationError("the supply-to-output gain %r is not a positive number" % gain)
    return -20 * np.log10(gain)


def _crossing(frequency, signal):
    """First downward zero crossing, interpolated on a log frequency axis."""
    below = np.nonzero((signal[:-1] > 0) & (signal[1:] <= 0))[0]
    if below.size == 0:
        raise SimulationError("the response never crosses its level in the sweep")
    index = below[0]
    low, high = np.log(frequency[index]), np.log(frequency[index + 1])
    fraction = signal[index] / (signal[index] - signal[index + 1])
    return float(np.exp(low + fraction * (high - low)))
