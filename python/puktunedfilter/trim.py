# ------------------------------------------------------------------------------
# trim.py  production trim search on the 10 MHz phase
# ------------------------------------------------------------------------------
"""Successive-approximation search of the 5-bit cutoff trim.

The cutoff rises with the code, so the output phase at 10 MHz rises with it
too, and it is -90 degrees where the cutoff is exactly 10 MHz. Five steps find
the highest code whose phase is still below -90 degrees, and a sixth, where
needed, measures its upper neighbour so that the nearer of the two is kept.
"""

import csv

BITS = 5
TOP_CODE = (1 << BITS) - 1
TARGET_DEG = -90.0


class TrimError(RuntimeError):
    pass


class TrimResult:
    def __init__(self, code, phases):
        self.code = code
        self.phases = dict(phases)

    @property
    def measurements(self):
        return len(self.phases)

    @property
    def phase(self):
        return self.phases[self.code]


def search(measure, target=TARGET_DEG):
    """Find the code whose phase is nearest the target.

    `measure(code)` returns the phase in degrees. A search that ends at code 0
    or 31 with the phase still on the wrong side raises TrimError, because the
    cutoff lies outside the trim range and no code meets it.
    """
    phases = {}

    def measured(code):
        if code not in phases:
            value = float(measure(code))
            if value != value:
                raise TrimError("the measurement at code %d is not a number" % code)
            phases[code] = value
        return phases[code]

    code = 0
    for bit in reversed(range(BITS)):
        trial = code | (1 << bit)
        if measured(trial) < target:
            code = trial

    if code == TOP_CODE:
        raise TrimError("phase %.2f deg at code %d is still below %.0f deg: the cutoff "
                        "is low beyond the trim range" % (phases[code], code, target))
    if measured(code) >= target:
        raise TrimError("phase %.2f deg at code %d is already above %.0f deg: the cutoff "
                        "is high beyond the trim range" % (phases[code], code, target))

    upper = code + 1
    if abs(measured(upper) - target) < abs(phases[code] - target):
        code = upper
    return TrimResult(code, phases)


def load_table(path):
    """Read a phase-against-code table, CSV with the columns code, phase_deg."""
    try:
        with open(path, newline="") as handle:
            rows = [row for row in csv.reader(handle) if row and not row[0].startswith("#")]
    except OSError as error:
        raise TrimError("cannot read table %s: %s" % (path, error)) from error
    if not rows or [name.strip() for name in rows[0]] != ["code", "phase_deg"]:
        raise TrimError("%s: the header must be code,phase_deg" % path)
    table = {}
    for number, row in enumerate(rows[1:], start=2):
        try:
            code, phase = int(row[0]), float(row[1])
        except (ValueError, IndexError) as error:
            raise TrimError("%s line %d: %s" % (path, number, error)) from error
        if not 0 <= code <= TOP_CODE or code in table:
            raise TrimError("%s line %d: code %d is out of range or repeated"
                            % (path, number, code))
        table[code] = phase
    if sorted(table) != list(range(TOP_CODE + 1)):
        raise TrimError("%s: the table must hold every code from 0 to %d" % (path, TOP_CODE))
    return table
