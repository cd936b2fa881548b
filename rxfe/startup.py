from rxfe.logs import read_figures

QUANTITIES = ("core_a", "core_b", "core_c", "m1", "lna_source", "output_cm_i", "output_cm_q")
RAMPS = ("fast", "slow")


def ratios(text):
    names = [f"op_{q}" for q in QUANTITIES] + [f"{r}_{q}" for r in RAMPS for q in QUANTITIES]
    figures = read_figures(text, names)
    result = {}
    for quantity in QUANTITIES:
        reference = figures[f"op_{quantity}"]
        if not reference > 0:
            raise ValueError(f"operating point of {quantity} is {reference}: the cell did not start there")
        for ramp in RAMPS:
            result[f"{ramp}_{quantity}"] = figures[f"{ramp}_{quantity}"] / reference
    return result


def farthest_from_one(values):
    return max(values.values(), key=lambda value: abs(value - 1.0))
