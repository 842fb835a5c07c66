# ------------------------------------------------------------------------------
# __main__.py  command benches run by signoff
# ------------------------------------------------------------------------------
"""python3 -m puktunedfilter COMMAND, from the project's root, under signoff.

Each prints its figures as 'name = value' and exits non-zero when a
simulation or the trim search fails.
"""

import os
import re
import sys

import numpy as np

from . import extraction, model
from .filterbench import ROOT, Conditions, FilterBench, response_figures
from .netlist import read_subcircuits, transistors
from .ngspice import SimulationError
from .phase import RecordError, coherent_spectrum
from .trim import TrimError

HD3_TONE_HZ = 2e6
BW5_HD3_TONE_HZ = 1e6
HD3_OUTPUT_PEAK = 0.15
HD3_PEAK_RANGE_MV = (20.0, 400.0)
HD3_SETTLE_CYCLES = 3
HD3_RECORD_CYCLES = 4
HD3_POINTS = 512
HD3_PASSES = 3
HD3_LEVEL_TOLERANCE = 0.005

NOISE_START_HZ = 1e4
NOISE_STOP_HZ = 20e6


def _trimmed_bench():
    conditions = Conditions()
    bench = FilterBench(conditions)
    result = bench.trim()
    bench.apply(conditions.vdd, conditions.temp)
    return bench, result


def write_plot_record(bench, result, name, columns, rows):
    """A record for the datasheet plots in the run folder, titled with corner and code."""
    with open(bench.conditions.folder / name, "w") as handle:
        handle.write("# %s; %s, code %d, after trim\n"
                     % (",".join(columns), bench.conditions.corner, result.code))
        for row in rows:
            handle.write(",".join("%.6g" % value for value in row) + "\n")


def run_trim():
    bench, result = _trimmed_bench()
    figures = response_figures(*bench.response())
    offset = bench.output_offset()
    figures.update(code=result.code, measurements=result.measurements,
                   offset_mv=abs(offset) * 1e3, offset_signed_mv=offset * 1e3,
                   psrr_db=bench.supply_rejection())

    # the 5 MHz mode on the code just found
    bench.mode(True)
    slow = response_figures(*bench.response())
    figures.update(("bw5_" + name, slow[name]) for name in ("f3db_mhz", "f90_mhz", "gain_db", "q"))
    return figures


def harmonic_levels(time, output, frequency, cycles, harmonics=(1, 3)):
    """Amplitudes of harmonics over whole cycles, by a coherent FFT."""
    _, amplitude = coherent_spectrum(time, output, frequency, cycles, HD3_POINTS)
    return [amplitude[harmonic * cycles] for harmonic in harmonics]


def hd3_output_peak(environ=None):
    """Peak differential output of the hd3 bench in volts, from SIGNOFF_PEAK_MV."""
    environ = os.environ if environ is None else environ
    text = environ.get("SIGNOFF_PEAK_MV")
    if text is None:
        return HD3_OUTPUT_PEAK
    try:
        value = float(text)
    except ValueError:
        raise SimulationError("SIGNOFF_PEAK_MV is not a number: %r" % text) from None
    low, high = HD3_PEAK_RANGE_MV
    if not low <= value <= high:
        raise SimulationError("SIGNOFF_PEAK_MV = %g is outside %g to %g mV peak differential"
                              % (value, low, high))
    return value / 1e3


def tone_hd3(bench, amplitude, frequency, target, settle_cycles):
    """HD3 at the target output peak.

    Each further pass scales the source by the output's error, until the
    output is within HD3_LEVEL_TOLERANCE of the target or HD3_PASSES have
    run; HD3 goes as the square of the level, so 0.5% is 0.09 dB of it.
    """
    for _ in range(HD3_PASSES):
        bench.tone(amplitude, frequency)
        time, _, output = bench.transient(frequency, settle_cycles, HD3_RECORD_CYCLES,
                                          HD3_POINTS)
        fundamental, third = harmonic_levels(time, output, frequency, HD3_RECORD_CYCLES)
        amplitude *= target / fundamental
        if abs(fundamental / target - 1) <= HD3_LEVEL_TOLERANCE:
            break
    else:
        raise SimulationError("hd3: the output peak is %.2f mV after %d passes, against %.2f mV"
                              % (fundamental * 1e3, HD3_PASSES, target * 1e3))
    return 20 * np.log10(third / fundamental), fundamental, amplitude


def run_hd3():
    # read the level first, so a bad one fails before the trim search
    target = hd3_output_peak()
    bench, result = _trimmed_bench()
    # the passband gain is near 1, so the first pass starts at the target
    hd3, fundamental, amplitude = tone_hd3(bench, target, HD3_TONE_HZ, target,
                                           HD3_SETTLE_CYCLES)

    # A fifth of the cutoff in the 5 MHz mode sits where 2 MHz sits in the
    # 10 MHz mode, so the source level found there starts the search. Its
    # settling takes the same time, which is fewer cycles of 1 MHz.
    bench.mode(True)
    cycles = int(np.ceil(HD3_SETTLE_CYCLES * BW5_HD3_TONE_HZ / HD3_TONE_HZ))
    slow_hd3, slow_fundamental, _ = tone_hd3(bench, amplitude, BW5_HD3_TONE_HZ, target, cycles)
    return {"hd3_dbc": hd3, "output_peak_mv": fundamental * 1e3,
            "bw5_hd3_dbc": slow_hd3, "bw5_output_peak_mv": slow_fundamental * 1e3,
            "code": result.code}


def output_noise(session):
    """(frequency, density) of the differential output noise."""
    # the sweep runs past 20 MHz because a decade grid does not land on it
    session.run("noise v(outp,outn) vsigp dec 50 %g %g" % (NOISE_START_HZ, 1.25 * NOISE_STOP_HZ))
    session.command("setplot previous")
    return session.vector("frequency").real, session.vector("onoise_spectrum").real


def run_noise():
    bench, result = _trimmed_bench()
    frequency, density = output_noise(bench.session)
    total = band_noise(frequency, density, NOISE_START_HZ, NOISE_STOP_HZ)
    write_plot_record(bench, result, "noise.csv", ("frequency_hz", "density_nv_rthz"),
                      zip(frequency, density * 1e9))

    bench.mode(True)
    frequency, density = output_noise(bench.session)
    slow = band_noise(frequency, density, NOISE_START_HZ, NOISE_STOP_HZ)
    write_plot_record(bench, result, "noise_bw5.csv", ("frequency_hz", "density_nv_rthz"),
                      zip(frequency, density * 1e9))
    return {"vn_uvrms": total * 1e6, "bw5_vn_uvrms": slow * 1e6, "code": result.code}


# Device noise vectors are named onoise.m.PATH for transistors and onoise_r.PATH
# for resistors. Their parts (.id, .1overf, _thermal) follow the device name.
NOISE_PREFIXES = ("onoise.", "onoise_")
NOISE_TOTAL = "onoise_spectrum"

# devices inside the kit's subcircuits, folded into the instance that holds them
KIT_INTERNALS = ("msky130_fd_pr__", "rbody", "rhead")

SENSE_RESISTORS = ("xrsp", "xrsn")
CONTRIBUTORS_SHOWN = 5


def noise_devices(names):
    """{instance: [device vector, ...]} from a noise plot's vector names."""
    kept = set(name for name in names if name.startswith(NOISE_PREFIXES) and name != NOISE_TOTAL)
    devices = {}
    for name in sorted(kept):
        if any(name[:cut] in kept for cut in range(len(name)) if name[cut] in "._"):
            continue
        path = name[len("onoise_"):].split(".")
        if len(path) > 1:
            path = path[1:]
        if len(path) > 1 and path[-1].startswith(KIT_INTERNALS):
            path = path[:-1]
        devices.setdefault(".".join(path), []).append(name)
    if not devices:
        raise SimulationError("the noise plot holds no device contributions")
    return devices


def rank_contributors(frequency, total, contributions, start, stop):
    """(instance, rms, share of the total power) for each contributor, largest first."""
    total_rms = band_noise(frequency, total, start, stop)
    if total_rms <= 0:
        raise SimulationError("the output noise is zero")
    ranked = []
    for instance, densities in contributions.items():
        power = sum(band_noise(frequency, density, start, stop) ** 2 for density in densities)
        ranked.append((instance, power ** 0.5, power / total_rms ** 2))
    ranked.sort(key=lambda item: item[1], reverse=True)
    return total_rms, ranked


def run_noise_contributors():
    bench, result = _trimmed_bench()
    session = bench.session
    # one point per summary gives the device vectors
    session.run("noise v(outp,outn) vsigp dec 50 %g %g 1"
                % (NOISE_START_HZ, 1.25 * NOISE_STOP_HZ))
    session.command("setplot previous")
    frequency = session.vector("frequency").real
    devices = noise_devices(session.vectors())
    contributions = {instance: [session.vector(name).real for name in names]
                     for instance, names in devices.items()}
    total, ranked = rank_contributors(frequency, session.vector(NOISE_TOTAL).real,
                                      contributions, NOISE_START_HZ, NOISE_STOP_HZ)

    # sense resistors, whole and their thermal part alone
    sense = [instance for instance in devices if instance.split(".")[-1] in SENSE_RESISTORS]
    sense_power = sum(rms ** 2 for instance, rms, _ in ranked if instance in sense)
    thermal_names = [name + "_thermal" for instance in sense for name in devices[instance]]
    thermal_power = sum(band_noise(frequency, session.vector(name).real,
                                   NOISE_START_HZ, NOISE_STOP_HZ) ** 2
                        for name in thermal_names)

    # every res_high_po, from its body and head devices
    poly = [instance for instance in devices
            if all(name.endswith((".rbody", ".rhead")) for name in devices[instance])]
    poly_power = sum(rms ** 2 for instance, rms, _ in ranked if instance in poly)

    # the same device summed over the five transconductors
    roles = {}
    for instance, rms, _ in ranked:
        role = instance.split(".")[-1]
        roles[role] = roles.get(role, 0.0) + rms ** 2
    by_role = sorted(roles.items(), key=lambda item: item[1], reverse=True)

    sys.stderr.write("noise: %-44s %10s %8s\n" % ("instance", "uVrms", "share %"))
    for instance, rms, share in ranked[:CONTRIBUTORS_SHOWN]:
        sys.stderr.write("noise: %-44s %10.2f %8.2f\n" % (instance, rms * 1e6, share * 100))
    sys.stderr.write("noise: %-44s %10s %8s\n" % ("device in every instance", "uVrms", "share %"))
    for role, power in by_role[:CONTRIBUTORS_SHOWN]:
        sys.stderr.write("noise: %-44s %10.2f %8.2f\n"
                         % (role, power ** 0.5 * 1e6, power / total ** 2 * 100))
    figures = {"vn_uvrms": total * 1e6,
               "sum_share_pct": sum(share for _, _, share in ranked) * 100,
               "sense_share_pct": sense_power / total ** 2 * 100,
               "sense_thermal_share_pct": thermal_power / total ** 2 * 100,
               "sense_resistors": len(sense),
               "res_high_po_share_pct": poly_power / total ** 2 * 100,
               "res_high_po_devices": len(poly), "code": result.code}
    for rank, (_, rms, share) in enumerate(ranked[:CONTRIBUTORS_SHOWN], 1):
        figures["top%d_uvrms" % rank] = rms * 1e6
        figures["top%d_share_pct" % rank] = share * 100
    return figures


def band_noise(frequency, density, start, stop):
    """RMS of a noise density (V/sqrt(Hz)) from start to stop, trapezoidal."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.size < 2 or np.any(np.diff(frequency) <= 0):
        raise SimulationError("the noise sweep is too short or not rising")
    if not np.all(np.isfinite(density)) or np.any(density < 0):
        raise SimulationError("the noise density holds a negative value or not a number")
    if frequency[0] > start * 1.001 or frequency[-1] < stop:
        raise SimulationError("the noise sweep does not span %g Hz to %g Hz" % (start, stop))
    inside = (frequency > start) & (frequency < stop)
    grid = np.concatenate(([start], frequency[inside], [stop]))
    power = np.interp(grid, frequency, density ** 2)
    return float(np.sqrt(np.trapezoid(power, grid)))


HEADROOM_VCM = (0.95, 1.05)
HEADROOM_OUTPUT = 0.075
OFF_CURRENT = 100e-9

# trim switches and their inverters work in triode by design; in the drawn
# master they are its own devices, known by the nets inside each copy
HEADROOM_SKIP = ("rtrim",)
HEADROOM_SKIP_NETS = re.compile(r"^xtrim[pn]_")

# so does the source-side device of each stacked top source of the master's
# transconductor; the drain-side device, checked, holds the stack saturated.
# The schematic names the two devices, and the drawn master has them as
# fingers between vdd and each stack's midpoint.
HEADROOM_TRIODE = re.compile(r"\.xmaster\.xota5\.xtop([pn])a\.m")
HEADROOM_MIDPOINTS = {"xota5_foldpm": "p", "xota5_foldnm": "n"}


def _stack_side(path, nodes):
    """'p' or 'n' for a source-side stack device, else None."""
    match = HEADROOM_TRIODE.search(path)
    if match:
        return match.group(1)
    drain, _, source, _ = nodes
    for midpoint, side in HEADROOM_MIDPOINTS.items():
        if {drain, source} == {midpoint, "vdd"}:
            return side
    return None


def headroom_devices(subcircuits):
    """(path, model) of every transistor of the filter that must stay saturated."""
    devices = transistors(subcircuits, "puktunedfilter", "xdut", skip=HEADROOM_SKIP, nodes=True)
    devices = [device for device in devices
               if not any(HEADROOM_SKIP_NETS.match(node) for node in device[2])]
    sides = {path: _stack_side(path, nodes) for path, _, nodes in devices}
    found = sorted(set(side for side in sides.values() if side))
    if found != ["n", "p"]:
        raise SimulationError("headroom: stacked source-side devices found on sides %s, "
                              "both p and n expected" % (found or "none"))
    return [(path, model) for path, model, _ in devices if not sides[path]]


def run_headroom():
    # headroom is judged at the trimmed code, where the loop sets every overdrive
    bench, result = _trimmed_bench()
    conditions = bench.conditions
    session = bench.session
    # the core comes from signoff's netlist, extracted where it is drawn
    devices = headroom_devices(read_subcircuits([conditions.netlist] + [
        ROOT / "spice" / name for name in ("master.spice", "puktunedfilter.spice")]))

    readings = []
    for vcm in HEADROOM_VCM:
        session.alter("vcmref", vcm)
        session.alter("vrefp", vcm + 0.1)
        session.alter("vrefn", vcm - 0.1)
        for side in (-1, 0, 1):
            session.alter("vsigp", side * HEADROOM_OUTPUT)
            session.alter("vsign", -side * HEADROOM_OUTPUT)
            bench.check_operating_point(vcm)
            where = "vcm %.2f V, output %+d" % (vcm, side)
            for path, _ in devices:
                values = {}
                for name in ("vds", "vdsat", "id"):
                    session.command("let probe = @m.%s[%s]" % (path, name))
                    values[name] = session.value("probe").real
                readings.append((path, values["vds"], values["vdsat"], values["id"], where))
    ranked = rank_margins(readings)
    for path, margin, where in ranked[:5]:
        sys.stderr.write("headroom: %6.1f mV  %s at %s\n" % (margin * 1e3, path, where))
    return {"margin_mv": ranked[0][1] * 1e3, "devices": len(ranked), "code": result.code}


def rank_margins(readings):
    """Each conducting device's least Vds - Vdsat over all readings, least first."""
    least = {}
    for path, vds, vdsat, current, where in readings:
        if abs(current) < OFF_CURRENT:
            continue
        margin = abs(vds) - abs(vdsat)
        if path not in least or margin < least[path][0]:
            least[path] = (margin, where)
    if not least:
        raise SimulationError("no transistor carried current")
    return sorted(((path, margin, where) for path, (margin, where) in least.items()),
                  key=lambda item: item[1])


def response_record(bench, result, name):
    """The response from 100 kHz to 1 GHz, written as a plot record; its figures."""
    frequency, transfer = bench.response(1e5, 1e9, 50)
    phase = np.degrees(np.unwrap(np.angle(transfer)))
    write_plot_record(bench, result, name, ("frequency_hz", "magnitude_db", "phase_deg"),
                      zip(frequency, 20 * np.log10(np.abs(transfer)), phase))
    return response_figures(frequency, transfer)


def run_response():
    """The trimmed response at the corner in both modes, written for the datasheet plot."""
    bench, result = _trimmed_bench()
    figures = response_record(bench, result, "response.csv")

    bench.mode(True)
    slow = response_record(bench, result, "response_bw5.csv")
    figures.update(("bw5_" + name, value) for name, value in slow.items())
    figures.update(code=result.code)
    return figures


def run_untrimmed():
    """The response at the reset code with no trim, at the corner's supply and temperature."""
    conditions = Conditions()
    bench = FilterBench(conditions)
    bench.apply(conditions.vdd, conditions.temp)
    figures = response_figures(*bench.response())
    figures.update(code=bench.code)
    return figures


def run_extraction():
    """Untrimmed cutoff on signoff's netlist, extracted where drawn, against
    the wired schematic."""
    conditions = Conditions()
    folder = conditions.folder
    drawn = extraction.untrimmed_cutoff(conditions.netlist, folder / "drawn")
    reference = extraction.schematic_reference(folder)
    schematic = extraction.untrimmed_cutoff(reference, folder / "schematic")
    return {"shift_pct": 100.0 * (drawn / schematic - 1.0), "f3db_drawn_mhz": drawn,
            "f3db_schematic_mhz": schematic}


COMMANDS = {"trim": run_trim, "response": run_response, "hd3": run_hd3, "noise": run_noise,
            "headroom": run_headroom, "noise_contributors": run_noise_contributors,
            "untrimmed": run_untrimmed, "extraction": run_extraction, "model": model.run_model,
            "model_transistors": model.run_transistors}


def main(argv):
    if len(argv) != 2 or argv[1] not in COMMANDS:
        sys.stderr.write("usage: python3 -m puktunedfilter %s\n" % "|".join(COMMANDS))
        return 2
    try:
        figures = COMMANDS[argv[1]]()
    except (SimulationError, TrimError, RecordError, model.ModelError) as error:
        sys.stderr.write("%s: %s\n" % (argv[1], error))
        return 1
    for name, value in figures.items():
        print("%s = %.6g" % (name, value))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
