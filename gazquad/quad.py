# ----------------------------------------------------------------------------
# quad.py   quadrature spacing over the skew codes
# ----------------------------------------------------------------------------
import math
import os
import sys

OUTPUTS = ("i", "q", "ib", "qb")
PAIRS = (("i", "ib"), ("q", "qb"))
SKEW_BITS = 5
CODES = 32
LOCK_TOLERANCE = 1e-12


def read_runs(path):
    runs, time, columns = [], [], None
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if not fields:
                continue
            try:
                values = [float(field) for field in fields]
            except ValueError:
                raise ValueError("%s:%d: not a number row" % (path, number))
            if len(values) != 1 + len(OUTPUTS) + SKEW_BITS or not all(map(math.isfinite, values)):
                raise ValueError("%s:%d: expected %d finite columns"
                                 % (path, number, 1 + len(OUTPUTS) + SKEW_BITS))
            if time and values[0] < time[-1]:
                runs.append(finish_run(time, columns))
                time = []
            if not time:
                columns = [[] for _ in range(len(OUTPUTS) + SKEW_BITS)]
            time.append(values[0])
            for column, value in zip(columns, values[1:]):
                column.append(value)
    if time:
        runs.append(finish_run(time, columns))
    return runs


def finish_run(time, columns):
    outputs, bits = columns[:len(OUTPUTS)], columns[len(OUTPUTS):]
    level = max(max(wave) for wave in outputs) / 2
    code = 0
    for weight, wave in enumerate(bits):
        high = [value > level for value in wave]
        if any(high) != all(high):
            raise ValueError("skew bit %d changes within a run" % weight)
        code += high[0] << weight
    return code, time, outputs


def rising_edges(time, wave):
    level = (min(wave) + max(wave)) / 2
    edges = []
    for k in range(1, len(wave)):
        if wave[k - 1] < level <= wave[k]:
            fraction = (level - wave[k - 1]) / (wave[k] - wave[k - 1])
            edges.append(time[k - 1] + fraction * (time[k] - time[k - 1]))
    return edges


def spacings_deg(time, columns, period):
    # A divider that has lost the clock still gives four edges a period, so
    # every output period is held to twice the clock period first.
    for name, wave in zip(OUTPUTS, columns):
        own = rising_edges(time, wave)
        for first, second in zip(own, own[1:]):
            if abs(second - first - period) > LOCK_TOLERANCE:
                raise ValueError("%s period %.4g s is not the divided clock period %.4g s"
                                 % (name, second - first, period))

    edges = sorted((t, name) for name, wave in zip(OUTPUTS, columns)
                   for t in rising_edges(time, wave))
    order = [name for _, name in edges[:4]]
    if sorted(order) != sorted(OUTPUTS):
        raise ValueError("rising edges are not one of each output: %s" % order)
    for k, (_, name) in enumerate(edges):
        if name != order[k % 4]:
            raise ValueError("outputs change order within the window")
    if len(edges) < 8:
        raise ValueError("fewer than two output periods in the window")

    sums, counts = [0.0] * 4, [0] * 4
    for k in range(len(edges) - 1):
        sums[k % 4] += (edges[k + 1][0] - edges[k][0]) / period * 360.0
        counts[k % 4] += 1
    labels = ["%s-%s" % (order[k], order[(k + 1) % 4]) for k in range(4)]
    return dict(zip(labels, (total / count for total, count in zip(sums, counts))))


def spacing_error(spacings):
    return max(abs(value - 90.0) for value in spacings.values())


def pair_error(spacings, first, second):
    # The pair is two spacings apart in the cycle, whichever way it turns
    following = {label.split("-")[0]: (label.split("-")[1], value) for label, value in spacings.items()}
    middle, value = following[first]
    last, rest = following[middle]
    if last != second:
        raise ValueError("%s and %s are not opposite outputs" % (first, second))
    return abs(value + rest - 180.0)


def best_code(runs, period):
    results, spacings = {}, {}
    for code, time, columns in runs:
        if not 0 <= code < CODES:
            raise ValueError("skew code %d outside 0 to %d" % (code, CODES - 1))
        spacings[code] = spacings_deg(time, columns, period)
        results[code] = spacing_error(spacings[code])
    if not results:
        raise ValueError("no skew code was run")
    code = min(sorted(results), key=results.__getitem__)
    for neighbour in (code - 1, code + 1):
        if 0 <= neighbour < CODES and neighbour not in results:
            raise ValueError("code %d was never compared with code %d" % (code, neighbour))
    return code, results[code], results, spacings[code]


def main(argv):
    if len(argv) != 3:
        print("usage: python3 -m gazquad.quad EDGES OUTPUT_PERIOD_S", file=sys.stderr)
        return 2
    # The post step starts in the project root, the deck wrote in its run folder
    path = os.path.join(os.environ.get("SIGNOFF_DIR", ""), argv[1])
    try:
        code, error, results, spacings = best_code(read_runs(path), float(argv[2]))
        pairs = [(first, second, pair_error(spacings, first, second)) for first, second in PAIRS]
    except (OSError, ValueError) as problem:
        print("error: %s" % problem, file=sys.stderr)
        return 1
    for number in sorted(results):
        print("code %2d  spacing error %.3f deg" % (number, results[number]))
    print("best_code = %d" % code)
    print("spacing_error_deg = %.4f" % error)
    for first, second, value in pairs:
        print("%s_%s_error_deg = %.4f" % (first, second, value))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
