import argparse
import sys
from pathlib import Path

from waveform import MeasurementError


def read_edges(path):
    """Edges written by the receiver bench, one 'time signal rise|fall' a line, in time order."""
    path = Path(path)
    if not path.exists():
        raise MeasurementError(f"{path} is missing")
    edges = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words:
            continue
        if len(words) != 3 or words[2] not in ("rise", "fall"):
            raise MeasurementError(f"{path}:{number}: unreadable edge '{line}'")
        try:
            moment = float(words[0])
        except ValueError:
            raise MeasurementError(f"{path}:{number}: unreadable time '{words[0]}'") from None
        edges.append((moment, words[1], words[2]))
    if not edges:
        raise MeasurementError(f"{path} holds no edge")
    if any(later[0] < earlier[0] for earlier, later in zip(edges, edges[1:])):
        raise MeasurementError(f"{path}: edges are not in time order")
    return edges


# the correlator's outputs: it drives them from one CLK edge, so edges of these that follow one
# another with no other edge between them are one event, and their order inside it is not timing
CORRELATOR_OUTPUTS = ("v(xdut.start)", "v(xdut.stop)", "v(wake)")


def events(edges):
    """The run's edges as a sequence of events: each edge alone, but a run of correlator-output edges
    with no other edge between them taken as one event, its edges sorted by signal and direction."""
    sequence = []
    group = []
    for _, name, kind in edges:
        if name in CORRELATOR_OUTPUTS:
            group.append((name, kind))
            continue
        if group:
            sequence.append(tuple(sorted(group)))
            group = []
        sequence.append(((name, kind),))
    if group:
        sequence.append(tuple(sorted(group)))
    return sequence


def occurrences(edges):
    """Each edge's time keyed by its signal, direction and how many such edges came before it."""
    seen = {}
    keyed = {}
    for moment, name, kind in edges:
        count = seen.get((name, kind), 0)
        seen[(name, kind)] = count + 1
        keyed[(name, kind, count)] = moment
    return keyed


def compare(first, second):
    """Whether two runs give the same events in the same order, and the largest shift between
    edges paired by signal, direction and count."""
    same = events(first) == events(second)
    if same:
        one, other = occurrences(first), occurrences(second)
        shift = max(abs(one[key] - other[key]) for key in one)
    else:
        shift = float("nan")
    return {"edges": len(first), "edges_half_step": len(second), "same_sequence": int(same), "largest_shift_ns": shift * 1e9}


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("chosen")
    parser.add_argument("half_step")
    args = parser.parse_args()
    try:
        result = compare(read_edges(args.chosen), read_edges(args.half_step))
    except MeasurementError as error:
        print(f"edges: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0 if result["same_sequence"] else 1


if __name__ == "__main__":
    sys.exit(main())
