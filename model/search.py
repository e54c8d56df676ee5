"""The search as xo_search runs it, on settled amplitudes or any pass rule."""

CODES = 32
BITS = 5


def run_search(passes):
    """Trial codes and the lock that `passes(code)` leads to: (trials, code, amp_low)."""
    kept = 0
    trials = []
    for bit in reversed(range(BITS)):
        trial = kept | (1 << bit)
        trials.append(trial)
        if not passes(trial):
            kept = trial
    if kept == CODES - 1:
        return trials, CODES - 1, True
    return trials, kept + 1, False


def expected_lock(amplitudes, threshold):
    """Locked code and amp_low for a table of settled peaks against a trip amplitude."""
    if len(amplitudes) != CODES:
        raise ValueError(f"need {CODES} amplitudes, got {len(amplitudes)}")
    _, code, amp_low = run_search(lambda code: amplitudes[code] >= threshold)
    return code, amp_low


def read_table(path):
    """Model table: 'trip_v X' and 32 lines 'code N peak_v' (comments start with #)."""
    trip = None
    peaks = {}
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            words = line.split("#", 1)[0].split()
            if not words:
                continue
            try:
                if words[0] == "trip_v" and len(words) == 2:
                    trip = float(words[1])
                elif words[0] == "code" and len(words) == 3:
                    code = int(words[1])
                    if not 0 <= code < CODES or code in peaks:
                        raise ValueError
                    peaks[code] = float(words[2])
                else:
                    raise ValueError
            except ValueError:
                raise ValueError(f"{path}:{number}: cannot read '{line.rstrip()}'") from None
    if trip is None or len(peaks) != CODES:
        raise ValueError(f"{path}: needs trip_v and all {CODES} codes")
    return [peaks[code] for code in range(CODES)], trip


def write_table(path, amplitudes, trip, about):
    with open(path, "w") as handle:
        handle.write(f"# {about}\n")
        handle.write(f"trip_v {trip:.6f}\n")
        for code, peak in enumerate(amplitudes):
            handle.write(f"code {code} {peak:.6f}\n")
