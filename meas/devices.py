"""Peak terminal voltages of the core devices."""

from meas.crossings import WINDOW, peak_abs

# drain, gate, source; bulk at 0 V
PAIR_DEVICES = {
    "Mi_p": ("di_p", "gi_p", "si_p"),
    "Mi_n": ("di_n", "gi_n", "si_n"),
    "Mq_p": ("dq_p", "gq_p", "sq_p"),
    "Mq_n": ("dq_n", "gq_n", "sq_n"),
}


def device_peaks(columns, window=WINDOW, start=None):
    """Largest terminal-pair voltage of the core devices and largest |Vds| of the pair devices.

    Taken over the last window, or from start to the end when start is given.

    The varactors have their gates on the drain nodes and their sources and
    drains on vtune, so |drain - vtune| is one of the terminal pairs.
    """
    t = columns["time"]
    late = t >= (t[-1] - window if start is None else start)
    tune = columns["vtune"][late]
    terminal_peaks, drain_source_peaks = [], []
    for drain_node, gate_node, source_node in PAIR_DEVICES.values():
        drain = columns[drain_node][late]
        gate = columns[gate_node][late]
        source = columns[source_node][late]
        drain_source_peaks.append(peak_abs(t[late], drain - source))
        terminal_peaks += [peak_abs(t[late], pair) for pair in
                           (drain - source, gate - source, gate - drain, gate, drain, source,
                            drain - tune)]
    return float(max(terminal_peaks)), float(max(drain_source_peaks))
