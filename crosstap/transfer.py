"""Each side's current against the count of cells steered to it, and what its bow costs in rejection."""

import re

import numpy as np

from crosstap import bench, blocks, trim
from crosstap.coefficients import SIGNS, TAPS, UNITS, WEIGHTS
from crosstap.grid import grid_bits, records, tone_power
from crosstap.modulator import WARMUP_BITS
from crosstap.spectrum import band_power

COUNTS = np.arange(UNITS + 1)
HIGHEST_CODE = 31
COLUMNS = ["v(select)", "i(vvldp)", "i(vvldn)", "v(outp)", "v(outn)"]
READ_COUNTS = (0, UNITS // 2, UNITS)
COMMON_TAPS = (0, TAPS - 1)   # the first cell of each end of the tap line

# Every count is made of whole taps, which sit in different places in the array. Two families
# give each count from opposite ends of the tap line, so the reads show whether a cell's current
# depends on which taps are on as well as on how many.
FAMILIES = {"first": tuple(range(TAPS)), "last": tuple(reversed(range(TAPS)))}


# SUBSETS OF TAPS

def subset(count, order, weights=WEIGHTS):
    """Taps whose weights add up to count, taken in the given order of preference."""
    weights = [int(weights[tap]) for tap in order]
    reachable = [{0}]
    for weight in reversed(weights):
        reachable.insert(0, reachable[0] | {total + weight for total in reachable[0]})
    if count not in reachable[0]:
        raise ValueError(f"no subset of the taps holds {count} cells")
    chosen = []
    remaining = count
    for position, tap in enumerate(order):
        if remaining - weights[position] in reachable[position + 1]:
            chosen.append(tap)
            remaining -= weights[position]
    return tuple(sorted(chosen))


def states():
    """(family, count, taps on outp) of every sweep point, in sweep order."""
    return [(family, count, subset(count, order)) for family, order in FAMILIES.items() for count in COUNTS]


def array_levels(on_outp):
    """Array gate levels (dp, dn) of each tap, dp high for the taps steered to outp.

    These are the array's own inputs, behind the top level's crossing of the odd taps.
    """
    on_outp = set(on_outp)
    return [(int(tap in on_outp), int(tap not in on_outp)) for tap in range(TAPS)]


# DECK
# The sweep of crosstap.trim, with the macro's output loads: the 1 pF MIM of each side from the
# macro bench and the top's wire loads on the outputs. They hold no dc current, but keep the
# outputs as the macro loads them.

def array_view(netlist_text):
    """"extracted" or "schematic": which array a netlist holds, from the name of a cell's common node."""
    if re.search(r"\bxtap00_u0_common\b", netlist_text, re.I):
        return "extracted"
    if re.search(r"^\s*Xtap00_u0\s.*\bcrosstap_unit_cell\s*$", netlist_text, re.I | re.M):
        return "schematic"
    raise ValueError("the netlist holds no unit array that this sweep knows")


def common_columns(view, taps=COMMON_TAPS):
    """Voltage columns of the common node of the first cell of each tap, in the sweep deck."""
    joint = "_" if view == "extracted" else "."
    return [f"v(xarray.xtap{tap:02d}_u0{joint}common)" for tap in taps]


def sweep_deck(header, netlist, vdd, temp, data_path, code=HIGHEST_CODE, points=None, extra=()):
    """DC deck that steps through every sweep point at one trim code, supply and temperature.

    extra names further columns to write, such as common_columns.
    """
    points = states() if points is None else list(points)
    if not 0 <= code < trim.CODES:
        raise ValueError(f"no trim code {code}")
    top = (bench.ROOT / "cells" / "crosstap_fir_dac.spice").read_text()
    loads = [f"XCoutp outp 0 {blocks.OUTPUT_CAP}", f"XCoutn outn 0 {blocks.OUTPUT_CAP}",
             *bench.wire_loads(top, ("outp", "outn"))]
    control = [f"option temp={temp}",
               f"dc vselect 0 {len(points) - 1} 1",
               f"wrdata {data_path} {' '.join([*COLUMNS, *extra])}"]
    levels = [(code, array_levels(on_outp)) for _, _, on_outp in points]
    return trim.block_deck(header, netlist, levels, vdd, control, loads)


# READS

class Transfer:
    """Each side's current (amps) and output voltage against the count of cells on outp, 0 to 64.

    outn carries the other UNITS - count cells, so outn_a[count] is outn's current with
    UNITS - count cells of its own.
    """

    def __init__(self, outp_a, outn_a, outp_v=None, outn_v=None, common_v=None):
        self.outp_a = np.asarray(outp_a, dtype=float)
        self.outn_a = np.asarray(outn_a, dtype=float)
        for values in (self.outp_a, self.outn_a):
            if values.shape != COUNTS.shape or not np.all(np.isfinite(values)):
                raise ValueError(f"{COUNTS.size} finite currents a side are needed")
        if not (np.all(np.diff(self.outp_a) > 0.0) and np.all(np.diff(self.outn_a) < 0.0)):
            raise ValueError("outp's current must rise and outn's fall with the count on outp "
                             "(are the sides swapped?)")
        self.outp_v = None if outp_v is None else np.asarray(outp_v, dtype=float)
        self.outn_v = None if outn_v is None else np.asarray(outn_v, dtype=float)
        self.common_v = {name: np.asarray(values, dtype=float) for name, values in (common_v or {}).items()}

    @property
    def differential(self):
        return self.outp_a - self.outn_a

    def side_current(self, side, cells):
        """Current of one side ("p" or "n") carrying the given number of its own cells."""
        return float(self.outp_a[cells] if side == "p" else self.outn_a[UNITS - cells])

    def offset_a(self):
        """Mean of the differential end points."""
        return float(np.mean(self.differential[[0, -1]]))

    def offset_pct(self):
        """The end points' offset in % of the differential full scale."""
        ends = self.differential[[0, -1]]
        return float(100.0 * self.offset_a() / ((ends[1] - ends[0]) / 2.0))

    def centred(self):
        """The differential transfer less its end points' offset.

        The static rejection's taps leave out every current common to all patterns, so the
        offset is taken out here as well. Left in, its dc power would mix with that of a bow.
        """
        return self.differential - self.offset_a()

    def linear(self):
        """A straight line through the centred end points."""
        ends = self.centred()[[0, -1]]
        return ends[0] + (ends[1] - ends[0]) * COUNTS / UNITS

    def departure_lsb(self):
        """Largest departure of the differential transfer from its end-point line, in steps of it."""
        line = self.linear()
        step = (line[-1] - line[0]) / UNITS
        return float(np.max(np.abs(self.centred() - line)) / step)

    def output_min_v(self):
        if self.outp_v is None or self.outn_v is None:
            raise ValueError("the transfer holds no output voltages")
        return float(min(self.outp_v.min(), self.outn_v.min()))


def read_sweep(path, points=None, extra=()):
    """Transfer of each family from a sweep written by sweep_deck: {family: Transfer}.

    The extra columns are kept as each Transfer's common_v.
    """
    points = states() if points is None else list(points)
    table = bench.read_wrdata(path, [*COLUMNS, *extra])
    select = table["v(select)"]
    rows = []
    for index in range(len(points)):
        found = np.flatnonzero(np.abs(select - index) < 1e-6)
        if found.size != 1:
            raise ValueError(f"{path}: the sweep has no single point for state {index}")
        rows.append(found[0])
    if len(select) != len(points):
        raise ValueError(f"{path}: {len(select)} sweep points for {len(points)} states")
    transfers = {}
    for family in FAMILIES:
        chosen = [rows[index] for index, (name, _, _) in enumerate(points) if name == family]
        counts = [count for name, count, _ in points if name == family]
        if counts != list(COUNTS):
            raise ValueError(f"family {family} does not hold every count once, in order")
        # Each side's current is the one that its load supply delivers.
        transfers[family] = Transfer(-table["i(vvldp)"][chosen], -table["i(vvldn)"][chosen],
                                     table["v(outp)"][chosen], table["v(outn)"][chosen],
                                     {name: table[name][chosen] for name in extra})
    return transfers


def family_spread_a(transfers):
    """Largest difference of either side's current between the families at any count."""
    first, *others = transfers.values()
    return float(max(max(np.max(np.abs(first.outp_a - other.outp_a)), np.max(np.abs(first.outn_a - other.outn_a)))
                     for other in others)) if others else 0.0


# REJECTION THROUGH A STATIC TRANSFER

def outp_counts(bits):
    """Cells on outp in each period after the warm-up, for rows of +/-1 bits with their warm-up.

    Tap j carries bit m - j, and its cells go to outp where its sign times the bit is +1.
    """
    bits = np.atleast_2d(np.asarray(bits, dtype=np.int64))
    length = bits.shape[1] - WARMUP_BITS
    signed_sum = np.zeros((bits.shape[0], length), dtype=np.int64)
    for tap in range(TAPS):
        signed_sum += WEIGHTS[tap] * SIGNS[tap] * bits[:, WARMUP_BITS - tap : WARMUP_BITS - tap + length]
    return (UNITS + signed_sum) // 2


def record_rejection_db(transfers, chosen=None, batch=48):
    """Rejection of each record through each differential transfer (65 values against the count).

    Each record is normalised to its gain at its carrier, as the static rejection is, so a
    transfer's gain and sign leave it unchanged. Returns an array (transfers, records).
    """
    transfers = [np.asarray(transfer, dtype=float) for transfer in transfers]
    for transfer in transfers:
        if transfer.shape != COUNTS.shape or not np.all(np.isfinite(transfer)):
            raise ValueError(f"a transfer needs {COUNTS.size} finite values")
    chosen = records() if chosen is None else list(chosen)
    figures = np.empty((len(transfers), len(chosen)))
    for start in range(0, len(chosen), batch):
        group = chosen[start:start + batch]
        bits = grid_bits(group)
        counts = outp_counts(bits)
        for row, record in enumerate(group):
            held = bits[row, WARMUP_BITS:].astype(float)
            hold_noise = band_power(held)
            hold_tone = tone_power(held, record.carrier_hz)
            for index, transfer in enumerate(transfers):
                output = transfer[counts[row]]
                # spectrum.rejection_db of the output over its carrier gain, grid.carrier_gain,
                # with the hold's two powers taken once a record
                gain_squared = tone_power(output, record.carrier_hz) / hold_tone
                noise = band_power(output) / gain_squared
                if not noise > 0.0:
                    raise ValueError(f"{record.key}: the output has no power below 60 MHz")
                figures[index, start + row] = 10.0 * np.log10(hold_noise / noise)
    return figures


def rejection_lost(linear_db, measured_db, chosen):
    """Worst of each set of record figures, and the largest loss on one record, with their records."""
    linear_db = np.asarray(linear_db, dtype=float)
    measured_db = np.asarray(measured_db, dtype=float)
    chosen = list(chosen)
    if linear_db.shape != (len(chosen),) or measured_db.shape != (len(chosen),) or not chosen:
        raise ValueError("one figure a record is needed in each set")
    loss = linear_db - measured_db
    largest = int(np.argmax(loss))
    return {
        "linear_db": float(linear_db.min()),
        "linear_record": chosen[int(np.argmin(linear_db))],
        "measured_db": float(measured_db.min()),
        "measured_record": chosen[int(np.argmin(measured_db))],
        "lost_db": float(linear_db.min() - measured_db.min()),
        "record_loss_db": float(loss[largest]),
        "record_loss_record": chosen[largest],
    }


def transfer_figures(transfer, chosen=None):
    """Rejection lost through a measured Transfer against its end-point line, over the chosen records."""
    chosen = records() if chosen is None else list(chosen)
    linear_db, measured_db = record_rejection_db([transfer.linear(), transfer.centred()], chosen)
    return rejection_lost(linear_db, measured_db, chosen)

