# ----------------------------------------------------------------------------
# stimulus.py    code sequences and clock timing of the DAC benches
# ----------------------------------------------------------------------------
"""One place for the clock, the code sequences and the sampling instants.

The vector files in tests/cases/ are written from here (make vectors), and the
post scripts read the same timing, so a deck and its analysis cannot drift.
"""

PERIOD_NS = 5.0
FIRST_EDGE_NS = 2.025       # 50 % point of the first rising CLK edge
RESET_CYCLES = 2
ZERO_CYCLES = 3
LATENCY_EDGES = 1           # rising edge of a code row to the latch edge that shows it
SAMPLE_BEFORE_NS = 0.1      # a level is read this long before the next latch edge
TAIL_CYCLES = 2


def boundary_codes():
    codes = list(range(0, 7))
    for segment in range(31):
        codes += [8 * segment + 7, 8 * segment + 8]
    return codes


# The model bench runs the boundary sequence as four decks side by side. Each
# one starts from reset and code 0 like the whole sequence, then steps from
# the code ahead of its first one, whose level is not read. Beyond its
# latches the plain-mode DAC keeps a slow memory of its switching history,
# so a segment's first levels differ from those of one uncut run, by up to
# 6.2 uV (0.008 LSB) at tt, and the difference decays over the next MSB steps.
BOUNDARY_SEGMENTS = 4


def boundary_segments(count=BOUNDARY_SEGMENTS):
    """(lead, start, stop) of each segment: codes[lead:stop] are run, codes[start:stop] are read.

    Every segment but the first runs one lead-in code, so the split evens out
    the run lengths, not the code counts.
    """
    total = len(boundary_codes())
    if not 0 < count <= total:
        raise ValueError(f"{count} segments for {total} codes")
    cycles = total + count - 1
    segments = []
    start = 0
    for number in range(count):
        lead = max(start - 1, 0)
        stop = round(cycles * (number + 1) / count) - number
        segments.append((lead, start, stop))
        start = stop
    return segments


def boundary_segment_codes(number):
    lead, _, stop = boundary_segments()[number]
    return boundary_codes()[lead:stop]


def glitch_codes():
    codes = []
    for code in (0, 255, 7, 8, 127, 128):
        codes += [code] * 3
    return codes


def fullscale_codes():
    return [0, 255] * 6


# Segment counts 16, 15, 30, 1, 31, 0, 15, 30, then 16 held. From reset the
# pointer runs 16, 0, 30, 0, 0, 0, 15, 14, so four sums reach 31 and wrap,
# every edge up to the hold moves 15 to 31 MSB lines, and the low bits change
# at each of them. Codes 0 and 255 set the LSB, with every cell off and on
# whatever the pointer.
DWA_HELD_CODE = 132
DWA_HELD_CYCLES = 8

# The held code then stays with DWA_EN low. The first plain edge swaps the
# rotated cells back to lines 1 to 16 once, and the cycles after it hold
# still, so the supply power of both modes is read at one code.
DWA_PLAIN_CYCLES = 4


def dwa_codes():
    """The part of the dwa sequence that runs in DWA mode."""
    return [131, 124, 243, 12, 255, 0, 127, 240] + [DWA_HELD_CODE] * DWA_HELD_CYCLES


def dwa_sequence():
    """Codes and DWA_EN of the whole dwa run, the DWA part first."""
    codes = dwa_codes()
    return codes + [DWA_HELD_CODE] * DWA_PLAIN_CYCLES, [1] * len(codes) + [0] * DWA_PLAIN_CYCLES


def plain_sequence(codes):
    return lambda: (codes(), [0] * len(codes()))


SEQUENCES = {"boundary": plain_sequence(boundary_codes), "glitch": plain_sequence(glitch_codes),
             "fullscale": plain_sequence(fullscale_codes), "dwa": dwa_sequence}
SEQUENCES.update({f"boundary_segment_{number + 1}":
                  plain_sequence(lambda number=number: boundary_segment_codes(number))
                  for number in range(BOUNDARY_SEGMENTS)})


def modes_of(codes, dwa_en):
    modes = [dwa_en] * len(codes) if isinstance(dwa_en, int) else [int(mode) for mode in dwa_en]
    if len(modes) != len(codes):
        raise ValueError(f"{len(modes)} DWA_EN values for {len(codes)} codes")
    return modes


def edge_ns(n):
    return FIRST_EDGE_NS + n * PERIOD_NS


def schedule(codes, dwa_en=0):
    """(rst_n, dwa_en, code) presented to the decoder at each rising edge, reset and zeros first.

    dwa_en is one value for the whole sequence or one a code. Reset and the
    zeros take the first code's mode, the tail the last code's.
    """
    modes = modes_of(codes, dwa_en)
    rows = [(0, modes[0], 0)] * RESET_CYCLES + [(1, modes[0], 0)] * ZERO_CYCLES
    rows += [(1, mode, code) for code, mode in zip(codes, modes)]
    rows += [(1, modes[-1], codes[-1])] * TAIL_CYCLES
    return rows


def first_code_edge():
    return RESET_CYCLES + ZERO_CYCLES


def latch_edge_ns(index):
    """The CLK edge at which the latches take the index-th code of the sequence."""
    return edge_ns(first_code_edge() + index + LATENCY_EDGES)


def sample_ns(index):
    """Where the settled level of the index-th code is read."""
    return latch_edge_ns(index) + PERIOD_NS - SAMPLE_BEFORE_NS


def stop_ns(codes):
    return edge_ns(len(schedule(codes))) + 0.5


def vector_text(name):
    """An XSPICE d_source file: a time, then rst_n, dwa_en and code[7:0] from the MSB down."""
    codes, modes = SEQUENCES[name]()
    lines = [f"* {name} sequence, written by scripts/stimulus.py: time rst_n dwa_en code[7] .. code[0]"]
    for n, (reset_n, dwa_en, code) in enumerate(schedule(codes, modes)):
        # Data changes with the rising edge, half a period ahead of the falling
        # edge that the decoder registers it on.
        at = edge_ns(n) if n else 0.0
        bits = [reset_n, dwa_en] + [(code >> bit) & 1 for bit in range(7, -1, -1)]
        lines.append(f"{at * 1e-9:.6e} " + " ".join(f"{bit}s" for bit in bits))
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    import pathlib
    import sys

    folder = pathlib.Path(sys.argv[1] if len(sys.argv) > 1 else "tests/cases")
    for name, sequence in SEQUENCES.items():
        (folder / f"{name}.vec").write_text(vector_text(name))
        codes, _ = sequence()
        print(f"{name}: {len(schedule(codes))} cycles, stop at {stop_ns(codes):.3f} ns")
