# ----------------------------------------------------------------------------
# tdc_balance.py -- wire capacitance of the TDC taps and mids
# ----------------------------------------------------------------------------
import sys
from collections import defaultdict

from measure.waveform import MeasurementError, emit, spice_number

STAGES = 8


def net_capacitance(text):
    """Total capacitance on every net, coupling counted on both of its nets."""
    total = defaultdict(float)
    count = 0
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words or words[0][0] not in "cC":
            continue
        if len(words) < 4:
            raise MeasurementError(f"line {number}: unparsed capacitor: {line.strip()}")
        value = spice_number(words[3], unit="F")
        if value < 0:
            raise MeasurementError(f"line {number}: negative capacitance")
        first, second = words[1], words[2]
        total[first] += value
        if second != first:
            total[second] += value
        count += 1
    if count == 0:
        raise MeasurementError("no capacitor in the netlist")
    return dict(total)


def balance(total, stages=STAGES):
    """Rows of tap and mid capacitance in fF, the fb line against the ref line."""
    rows = []
    for k in range(stages):
        row = {"k": k}
        for net in ("ft", "rt", "fm", "rm"):
            name = f"{net}{k}"
            if name not in total:
                raise MeasurementError(f"no capacitance on {name}")
            row[net] = total[name] * 1e15
        row["tap_diff"] = row["ft"] - row["rt"]
        row["mid_diff"] = row["fm"] - row["rm"]
        rows.append(row)
    return rows


def main(argv):
    if len(argv) != 2:
        raise MeasurementError("usage: python3 -m measure.tdc_balance NETLIST")
    try:
        with open(argv[1]) as handle:
            text = handle.read()
    except OSError as error:
        raise MeasurementError(f"cannot read {argv[1]}: {error}") from error
    rows = balance(net_capacitance(text))

    print("| k | ft_k fF | rt_k fF | ft - rt fF | fm_k fF | rm_k fF | fm - rm fF |")
    print("|---|---|---|---|---|---|---|")
    for row in rows:
        print(f"| {row['k']} | {row['ft']:.2f} | {row['rt']:.2f} | {row['tap_diff']:+.2f} "
              f"| {row['fm']:.2f} | {row['rm']:.2f} | {row['mid_diff']:+.2f} |")
    emit("tap_imbalance_max_ff", max(abs(row["tap_diff"]) for row in rows))
    emit("mid_imbalance_max_ff", max(abs(row["mid_diff"]) for row in rows))


if __name__ == "__main__":
    try:
        main(sys.argv)
    except MeasurementError as error:
        print(f"tdc_balance: {error}", file=sys.stderr)
        sys.exit(1)
