"""Figures of the Hoylen benches, from the tables that the decks write with wrdata.

Run as a signoff post script: python3 benches/measure.py BENCH reads BENCH.txt in
$SIGNOFF_DIR (or the current folder) and prints name = value lines.
"""

import bisect
import math
import os
import sys


class MeasureError(Exception):
    pass


def read_table(path):
    if not os.path.exists(path):
        raise MeasureError(f"{path}: no such table")
    with open(path) as table:
        lines = [line.split() for line in table if line.strip()]
    if len(lines) < 3:
        raise MeasureError(f"{path}: fewer than two rows")
    names = lines[0]
    columns = {name: [] for name in names}
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(names):
            raise MeasureError(f"{path} line {number}: {len(fields)} fields, expected {len(names)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise MeasureError(f"{path} line {number}: not a number")
        for name, value in zip(names, values):
            if math.isnan(value) or math.isinf(value):
                raise MeasureError(f"{path} line {number}: {name} is not finite")
            columns[name].append(value)
    return columns


def column(table, name):
    if name not in table:
        raise MeasureError(f"no column {name}")
    return table[name]


def crossing_time(time, values, level, rising):
    """First time that values cross level in the given direction, interpolated."""
    for k in range(1, len(time)):
        before, after = values[k - 1], values[k]
        if (rising and before < level <= after) or (not rising and before > level >= after):
            share = (level - before) / (after - before)
            return time[k - 1] + share * (time[k] - time[k - 1])
    return None


def average(time, values, start, stop):
    """Time average of a piecewise-linear signal over [start, stop]."""
    if start < time[0] or stop > time[-1] or stop <= start:
        raise MeasureError(f"window {start:g} to {stop:g} s lies outside the run")
    area = 0.0
    for k in range(1, len(time)):
        left, right = max(time[k - 1], start), min(time[k], stop)
        if right <= left:
            continue
        span = time[k] - time[k - 1]
        value_left = values[k - 1] + (values[k] - values[k - 1]) * (left - time[k - 1]) / span
        value_right = values[k - 1] + (values[k] - values[k - 1]) * (right - time[k - 1]) / span
        area += 0.5 * (value_left + value_right) * (right - left)
    return area / (stop - start)


def last_entry(time, values, final, band, start, stop):
    """Time at which values last enter final +- band within [start, stop].

    Returns start when the signal never leaves the band in the window.
    """
    entry = start
    for k in range(1, len(time)):
        if time[k] <= start or time[k - 1] >= stop:
            continue
        error_before = abs(values[k - 1] - final) - band
        error_after = abs(values[k] - final) - band
        if error_after > 0:
            entry = None
        elif error_before > 0:
            share = error_before / (error_before - error_after)
            entry = time[k - 1] + share * (time[k] - time[k - 1])
    if entry is None:
        raise MeasureError("the signal ends outside its band")
    return entry


def continuous_phase(phase_deg):
    """Phase with each point within 150 degrees of the one before, starting near 0.

    The first point is brought into -180 to 180 degrees and must lie within 90 degrees of 0,
    as a loop gain that is positive real at DC does. A step that no turn of 360 degrees
    brings within 150 degrees can't be followed, so it fails rather than being unwrapped
    either way.
    """
    first = phase_deg[0] - 360.0 * math.floor((phase_deg[0] + 180.0) / 360.0)
    if abs(first) > 90.0:
        raise MeasureError(f"the loop gain starts at {first:.1f} deg, not near 0 as a positive DC gain would")
    phase = [first]
    for value in phase_deg[1:]:
        value -= 360.0 * round((value - phase[-1]) / 360.0)
        if abs(value - phase[-1]) > 150.0:
            raise MeasureError(f"the phase steps by {value - phase[-1]:.1f} deg between two points")
        phase.append(value)
    return phase


def loop_margin(frequency, magnitude_db, phase_deg):
    """DC gain, first unity crossing and the worst margin over every crossing.

    Each margin is 180 degrees plus the phase kept continuous from DC, so a crossing past
    -180 degrees gives a negative margin.
    """
    if not len(frequency) == len(magnitude_db) == len(phase_deg) or len(frequency) < 2:
        raise MeasureError("the loop gain columns are unequal or shorter than two points")
    try:
        finite = all(math.isfinite(value) for values in (frequency, magnitude_db, phase_deg) for value in values)
    except TypeError:
        finite = False
    if not finite:
        raise MeasureError("the loop gain table holds a value that is not a finite number")
    if frequency[0] <= 0 or any(after <= before for before, after in zip(frequency, frequency[1:])):
        raise MeasureError("the loop gain frequencies do not rise from above 0 Hz")
    if magnitude_db[0] < 0:
        raise MeasureError("the loop gain is below unity at the first frequency")

    phase = continuous_phase(phase_deg)
    crossings = []
    for k in range(1, len(frequency)):
        above_before = magnitude_db[k - 1] >= 0
        above_after = magnitude_db[k] >= 0
        if above_before == above_after:
            continue
        share = magnitude_db[k - 1] / (magnitude_db[k - 1] - magnitude_db[k])
        log_f = math.log10(frequency[k - 1]) + share * (
            math.log10(frequency[k]) - math.log10(frequency[k - 1]))
        at_crossing = phase[k - 1] + share * (phase[k] - phase[k - 1])
        crossings.append((10 ** log_f, 180.0 + at_crossing))
    if not crossings:
        raise MeasureError("the loop gain never crosses unity")
    if magnitude_db[-1] >= 0:
        raise MeasureError("the loop gain is still above unity at the last frequency")
    worst = min(margin for _, margin in crossings)
    return magnitude_db[0], crossings[0][0], worst, len(crossings)


def interpolate_log(frequency, values, at):
    for k in range(1, len(frequency)):
        if frequency[k - 1] <= at <= frequency[k]:
            share = (math.log10(at) - math.log10(frequency[k - 1])) / (
                math.log10(frequency[k]) - math.log10(frequency[k - 1]))
            return values[k - 1] + share * (values[k] - values[k - 1])
    raise MeasureError(f"{at:g} Hz lies outside the sweep")


def measure_ac(folder):
    table = read_table(os.path.join(folder, "ac.txt"))
    gain, ugf, margin, count = loop_margin(
        column(table, "frequency"), column(table, "mag"), column(table, "phase"))
    return {"gain_db": gain, "ugf_mhz": ugf / 1e6, "pm_deg": margin, "crossings": count}


def measure_noise(folder):
    table = read_table(os.path.join(folder, "noise.txt"))
    density = interpolate_log(column(table, "frequency"), column(table, "inoise_spectrum"), 10e3)
    return {"vn_10k_nv": density * 1e9}


def measure_step(folder, start_rise=2e-6, band=1e-4):
    table = read_table(os.path.join(folder, "step.txt"))
    time, vout = column(table, "time"), column(table, "v(vout)")
    start_fall, stop = column(table, "fall_time")[0], column(table, "stop_time")[0]
    edge = 5e-9
    rise_final = average(time, vout, start_fall - 0.5e-6, start_fall)
    fall_final = average(time, vout, stop - 0.5e-6, stop)
    if rise_final - fall_final < 0.09:
        raise MeasureError(f"the output moved {rise_final - fall_final:.4f} V for a 0.1 V step")
    rise = last_entry(time, vout, rise_final, band, start_rise + edge, start_fall) - start_rise - edge
    fall = last_entry(time, vout, fall_final, band, start_fall + edge, stop) - start_fall - edge
    return {"settle_ns": max(rise, fall) * 1e9, "rise_ns": rise * 1e9, "fall_ns": fall * 1e9}


def measure_loadstep(folder, recovery=5e-6, before=0.5e-6):
    """Largest move of vout from its unloaded level after each load edge, and its error
    recovery after the edge, against the same level."""
    table = read_table(os.path.join(folder, "loadstep.txt"))
    time, vout = column(table, "time"), column(table, "v(vout)")
    on, off = column(table, "on_time")[0], column(table, "off_time")[0]
    if time[-1] < off + recovery:
        raise MeasureError("the run ends before the output has had its recovery time")
    if off - on < recovery:
        raise MeasureError("the load is released before the output has had its recovery time")
    level = average(time, vout, on - before, on)
    away = max(largest_excursion(time, vout, level, on, on + recovery),
               largest_excursion(time, vout, level, off, off + recovery))
    back = max(abs(interpolate(time, vout, on + recovery) - level),
               abs(interpolate(time, vout, off + recovery) - level))
    return {"away_mv": away * 1e3, "back_mv": back * 1e3}


def measure_abstart(folder, tail=2e-6, band=1e-3, current_band=0.01):
    """Start of the class-AB drive: time from armed rising until vout is within 0.1 % and
    the supply current within 1 % of their final values, and the supply current's
    peak-to-peak ripple over the last 2 us against its mean."""
    table = read_table(os.path.join(folder, "abstart.txt"))
    time, vout = column(table, "time"), column(table, "v(vout)")
    current = [-value for value in column(table, "i(vsupply)")]
    armed = column(table, "arm_time")[0]
    end = time[-1]
    if end - armed < 2 * tail:
        raise MeasureError("the run ends too soon after the drive starts")
    vout_final = average(time, vout, end - tail, end)
    current_final = average(time, current, end - tail, end)
    if current_final <= 0:
        raise MeasureError("no supply current at the end of the run")
    settled = max(last_entry(time, vout, vout_final, band * vout_final, armed, end),
                  last_entry(time, current, current_final, current_band * current_final, armed, end))
    last = [value for when, value in zip(time, current) if when >= end - tail]
    return {"start_us": (settled - armed) * 1e6,
            "ripple_pct": (max(last) - min(last)) / current_final * 100,
            "idd_ua": current_final * 1e6}


SEARCH_CYCLES = 12
CLOCK_PERIOD = 1e-6


def integral(time, values):
    """Running trapezoidal integral at every sample."""
    total, found = 0.0, [0.0]
    for k in range(1, len(time)):
        total += 0.5 * (values[k] + values[k - 1]) * (time[k] - time[k - 1])
        found.append(total)
    return found


def peak_average(time, values, start, stop, window, spacing=5e-9):
    """Highest average of values over any window inside [start, stop], at the given spacing."""
    if start < time[0] or stop > time[-1] or stop - start < window * (1 - 1e-9):
        raise MeasureError(f"window {start:g} to {stop:g} s lies outside the run or is too short")
    running = integral(time, values)

    def at(when):
        k = max(1, min(len(time) - 1, bisect.bisect_left(time, when)))
        share = (when - time[k - 1]) / (time[k] - time[k - 1])
        part = values[k - 1] + 0.5 * share * (values[k] - values[k - 1])
        return running[k - 1] + part * (when - time[k - 1])

    count = int((stop - start - window) / spacing) + 1
    return max((at(start + k * spacing + window) - at(start + k * spacing)) / window for k in range(count))


def largest_excursion(time, values, level, start, stop):
    """Largest distance of values from level over [start, stop], the ends interpolated."""
    inside = [abs(value - level) for when, value in zip(time, values) if start <= when <= stop]
    ends = [abs(interpolate(time, values, when) - level) for when in (start, stop)]
    return max(inside + ends)


def interpolate(time, values, when):
    k = bisect.bisect_left(time, when)
    if k == 0 or k == len(time):
        raise MeasureError(f"{when:g} s lies outside the run")
    share = (when - time[k - 1]) / (time[k] - time[k - 1])
    return values[k - 1] + share * (values[k] - values[k - 1])


def measure_wake(folder, tail=1e-6, trim_column="v(xdut.trim)"):
    table = read_table(os.path.join(folder, "wake.txt"))
    time = column(table, "time")
    supply = column(table, "vdd_level")[0]
    start = column(table, "en_time")[0]
    half = supply / 2
    trim = column(table, trim_column)
    rdy = column(table, "v(rdy)")

    trim_up = crossing_time(time, trim, half, True)
    trim_down = crossing_time(time, trim, half, False)
    rdy_up = crossing_time(time, rdy, half, True)
    end = time[-1]

    # a wake-up without its full search gives the count of trim cycles alone, so that the
    # offset rows have no figure and the cycle row fails
    high = 0.0 if trim_up is None else (trim_down if trim_down is not None else end) - trim_up
    cycles = high / CLOCK_PERIOD
    if abs(cycles - SEARCH_CYCLES) > 0.1:
        print(f"measure wake: trim was high for {cycles:.2f} cycles, not the {SEARCH_CYCLES} of a search",
              file=sys.stderr)
        return {"trim_cycles": round(cycles)}
    if rdy_up is None or rdy_up < trim_down:
        print("measure wake: rdy never rose after the search", file=sys.stderr)
        return {"trim_cycles": round(cycles)}
    if end - rdy_up < tail + 0.2e-6:
        raise MeasureError("the run ends too soon after rdy")

    vout = column(table, "v(vout)")
    vref = column(table, "v(vref)")
    vout_final = average(time, vout, end - tail, end)
    vref_final = average(time, vref, end - tail, end)
    current = [-value for value in column(table, "i(vsupply)")]
    entry = last_entry(time, vout, vout_final, 1e-3 * vout_final, trim_down, end)

    # supply during the search: its mean with trim high, and its peak over any 100 ns
    # from en to rdy
    search_mean = average(time, current, trim_up, trim_down)
    peak = peak_average(time, current, start, rdy_up, 100e-9)
    trim_peak = peak_average(time, current, trim_up, trim_down, 100e-9)

    code = 0
    for bit in range(6):
        if column(table, f"v(code{bit})")[-1] > half:
            code += 1 << bit
    return {
        "offset_mv": abs(vout_final - vref_final) * 1e3,
        "error_mv": (vout_final - vref_final) * 1e3,
        "settle_us": (max(rdy_up, entry) - start) * 1e6,
        "idd_ua": average(time, current, end - tail, end) * 1e6,
        "code": code,
        "rdy_us": (rdy_up - start) * 1e6,
        "ready_margin_us": (rdy_up - entry) * 1e6,
        "search_idd_ua": search_mean * 1e6,
        "search_peak_ua": peak * 1e6,
        "trim_peak_ua": trim_peak * 1e6,
        "trim_cycles": round(cycles),
        "vout_at_close_v": vout[bisect.bisect_left(time, trim_down) - 1],
        "vref_excursion_mv": largest_excursion(
            time, vref, column(table, "vref_source")[0], trim_down, rdy_up) * 1e3,
    }


def measure_powerdown(folder, tail=6e-6):
    table = read_table(os.path.join(folder, "powerdown.txt"))
    time = column(table, "time")
    supply = column(table, "vdd_level")[0]
    pd_at = column(table, "pd_time")[0]
    rdy_up = crossing_time(time, column(table, "v(rdy)"), supply / 2, True)
    if rdy_up is None or rdy_up > pd_at:
        raise MeasureError("the part never woke before pd")
    end = time[-1]
    if end - pd_at < tail + 2e-6:
        raise MeasureError("the run ends too soon after pd")
    current = average(time, column(table, "i(vsupply)"), end - tail, end)
    awake = average(time, column(table, "i(vsupply)"), pd_at - 1.5e-6, pd_at - 0.1e-6)
    return {"idd_ua": -current * 1e6, "awake_ua": -awake * 1e6}


BENCHES = {
    "ac": measure_ac,
    "noise": measure_noise,
    "step": measure_step,
    "wake": measure_wake,
    "powerdown": measure_powerdown,
    "loadstep": measure_loadstep,
    "abstart": measure_abstart,
}


def main(arguments):
    if len(arguments) != 1 or arguments[0] not in BENCHES:
        print(f"usage: measure.py {'|'.join(BENCHES)}", file=sys.stderr)
        return 2
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        figures = BENCHES[arguments[0]](folder)
    except MeasureError as error:
        print(f"measure {arguments[0]}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
