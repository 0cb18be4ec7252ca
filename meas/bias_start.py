"""Reference settling of the bias block alone on a fast and a slow supply ramp, read on the test bus."""

from meas import startup
from meas.waves import MeasureError, main, read_table

# each copy of the block in the bench, with its supply ramp in us
RAMPS = (("fast", 1.0), ("slow", 100.0))


def columns(name):
    return f"v(vdda_{name})", f"i(vtbus_{name})"


def ramp_table(table, name):
    """One copy's record, with its supply and its reference as the start-up measurement names them.

    The tester's source holds the bus at 0.6 V, and ngspice counts the current that the block drives
    into it as positive.
    """
    supply, bus = columns(name)
    return {"time": table["time"], "v(vdda)": table[supply], startup.REFERENCE: table[bus]}


def measure_table(table):
    figures, errors = {}, []
    for name, ramp_us in RAMPS:
        one = ramp_table(table, name)
        result = startup.measure_table(one, startup.settled_final(one))
        figures[f"{name}_err_pct"] = result["settle_err_pct"]
        figures[f"{name}_reference_ua"] = result["reference_ua"]
        figures[f"{name}_ready_us"] = result["ready_us"]
        errors.append((result["settle_err_pct"], ramp_us))
    if figures["fast_ready_us"] >= figures["slow_ready_us"]:
        raise MeasureError("the fast copy's supply reaches 1.71 V no earlier than the slow copy's")

    # take the worse ramp
    worst, ramp_us = max(errors)
    figures.update(settle_err_pct=worst, worst_ramp_us=ramp_us)
    return figures


def measure(folder):
    table = read_table(folder / "bias_start.dat", [column for name, _ in RAMPS for column in columns(name)])
    return measure_table(table)


if __name__ == "__main__":
    main(measure)
