# Rail load profile

IDLE = 100e-6
EDGE = 1e-6
SETTLED = 10e-6
STOP = 3.5e-3

# Transistor window: 20 us idle, the 20 mA burst and 59 us after its release
WINDOW = (280e-6, 460e-6)

# Pulse train on a floor: (floor start, first pulse, pulses, period, width, floor, top, floor end)
TRAIN = (1500e-6, 1520e-6, 10, 50e-6, 20e-6, 2e-3, 10e-3, 2050e-6)

BURSTS = [
    (300e-6, 20e-3),
    (400e-6, IDLE),
    (900e-6, 5e-3),
    (1200e-6, IDLE),
    (2600e-6, 20e-3),
    (2700e-6, 5e-3),
    (2900e-6, IDLE),
]


def changes():
    """(time, load) of every load change in time order; each edge takes EDGE from TIME."""
    floor_start, first, count, period, width, floor, top, floor_end = TRAIN
    steps = [(floor_start, floor), (floor_end, IDLE)]
    for pulse in range(count):
        start = round(first + pulse * period, 12)
        steps += [(start, top), (round(start + width, 12), floor)]
    return sorted(BURSTS + steps)


def points(start=0.0, stop=STOP):
    """PWL (time, load) pairs from START to STOP, with time counted from START."""
    level = level_at(start)
    pairs = [(0.0, level)]
    for time, load in changes():
        if start < time and time + EDGE <= stop:
            pairs += [(round(time - start, 12), level), (round(time + EDGE - start, 12), load)]
            level = load
    if level != level_at(stop):
        raise ValueError(f"{stop:g} s lies on an edge")
    pairs.append((round(stop - start, 12), level))
    return pairs


def level_at(when):
    """Load at WHEN, which must not lie on an edge."""
    level = IDLE
    for time, load in changes():
        if time + EDGE <= when:
            level = load
        elif time <= when:
            raise ValueError(f"{when:g} s lies on the edge at {time:g} s")
    return level


def plateaus(start=0.0, stop=STOP):
    """(start, end, load) of the last SETTLED before each change, and before STOP."""
    found = []
    previous_end = 0.0
    for time in [time for time, _ in changes() if time < stop] + [stop]:
        if time - SETTLED >= max(previous_end, start):
            found.append((round(time - SETTLED, 12), time, level_at(time - SETTLED)))
        previous_end = time + EDGE
    return found


def pwl(pairs):
    """An ngspice PWL argument list."""
    return " ".join(f"{time:.9g} {load:.9g}" for time, load in pairs)
