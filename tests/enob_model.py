import math

import numpy as np

JUMPS = (512, 142, 172, 79, 57, 30, 16, 8, 4, 2, 1)
STEPS = len(JUMPS)
CODE_WEIGHTS = np.array([2 * j for j in JUMPS[1:]] + [1])
FULL_SCALE = 1024.0
LONG = 4096


def read_record(path):
    record = {"weights": {}, "codes": [], "figures": {}}
    for line in path.read_text().splitlines():
        fields = line.split(",")
        if fields[0] in ("cycles",):
            record[fields[0]] = int(fields[1])
        elif fields[0] in ("attenuation", "noise_lsb2"):
            record[fields[0]] = float(fields[1])
        elif fields[0] == "align":
            record["align"] = tuple(float(value) for value in fields[1:])
        elif fields[0] == "weight":
            record["weights"][fields[1]] = float(fields[2])
        elif fields[0] == "code":
            record["codes"].append(int(fields[1]))
        elif fields[0] == "figure":
            record["figures"][fields[1]] = float(fields[2])
    return record


def convert(groups, vin):
    """The 11-step search of the split array, from the group capacitances."""
    scale = FULL_SCALE / sum(groups.values())
    up = np.array([groups[f"A{k}"] for k in range(2, STEPS + 1)]) * scale
    down = np.array([groups[f"S{k}"] for k in range(2, STEPS + 1)]) * scale
    reference = (groups["SU"] + sum(groups[f"S{k}"] for k in range(2, STEPS + 1))) * scale
    reference = np.full(np.shape(vin), reference)
    bit = vin > reference
    code = bit * (2 * JUMPS[1])
    for k in range(2, STEPS + 1):
        reference = reference + np.where(bit, up[k - 2], -down[k - 2])
        bit = vin > reference
        code = code + bit * CODE_WEIGHTS[k - 1]
    return code


def sine(count, cycles, mean, amplitude, phase):
    return mean + amplitude * np.sin(2 * np.pi * cycles * np.arange(count) / count + phase)


def powers(samples, cycles):
    """Fundamental and all else but DC, by projection on the tone and by the variance."""
    count = len(samples)
    angle = 2 * np.pi * cycles * np.arange(count) / count
    centred = samples - np.mean(samples)
    in_phase = 2 * np.mean(centred * np.sin(angle))
    quadrature = 2 * np.mean(centred * np.cos(angle))
    signal = (in_phase**2 + quadrature**2) / 2
    return signal, np.var(samples) - signal


def model_sndr(record):
    """SNDR and ENOB of a record: the long behavioural record, the excess of its codes and the added noise."""
    mean, amplitude, phase = record["align"]
    codes = np.array(record["codes"], dtype=float)
    count, cycles = len(codes), record["cycles"]
    behavioural = convert(record["weights"], sine(count, cycles, mean, amplitude, phase))
    excess = np.var(codes - behavioural)
    long_cycles = int(round(cycles / count * LONG))
    long_cycles += 1 - long_cycles % 2
    signal, static = powers(convert(record["weights"], sine(LONG, long_cycles, mean, amplitude, phase)), long_cycles)
    plain_signal, plain_error = powers(codes, cycles)
    sndr = 10 * math.log10(signal / (static + excess + record["noise_lsb2"]))
    return {
        "sndr_db": sndr,
        "enob": (sndr - 1.76) / 6.02,
        "sndr_noiseless_db": 10 * math.log10(signal / (static + excess)),
        "sndr_plain_db": 10 * math.log10(plain_signal / plain_error),
    }
