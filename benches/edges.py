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


def compare(first, second):
    """Whether two runs give the same edges in the same order, and the largest shift between them."""
    same = [(name, kind) for _, name, kind in first] == [(name, kind) for _, name, kind in second]
    shift = max(abs(a[0] - b[0]) for a, b in zip(first, second)) if same else float("nan")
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
