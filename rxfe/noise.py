import math

BOLTZMANN = 1.380649e-23
T0 = 290.0


def noise_factor(input_noise_density, source_ohm, t0=T0):
    """Noise factor from the input-referred density (V/sqrt(Hz)) of a run whose source resistor is noiseless.

    ngspice refers the output noise to the EMF in series with the source resistor. That resistor is given
    noisy=0 in the bench and its 4kT0R is added here, because ngspice's own temp= on a resistor does not
    hold it at 290 K.
    """
    if not (input_noise_density >= 0 and source_ohm > 0 and t0 > 0):
        raise ValueError("noise density must not be negative; source resistance and T0 must be positive")
    source = 4.0 * BOLTZMANN * t0 * source_ohm
    return 1.0 + input_noise_density**2 / source


def noise_figure_db(input_noise_density, source_ohm, t0=T0):
    return 10.0 * math.log10(noise_factor(input_noise_density, source_ohm, t0))


def pad_noise_figure_db(loss_db, temp_c, t0=T0):
    """A matched attenuator at temp_c: F = 1 + (L - 1) T / T0."""
    loss = 10.0 ** (loss_db / 10.0)
    return 10.0 * math.log10(1.0 + (loss - 1.0) * (temp_c + 273.15) / t0)


def device_totals(contributions):
    """Each device's own total from an ngspice noise summary, leaving out its parts.

    ngspice names a device's total 'onoise_<device>' and its parts 'onoise_<device>_<part>' or
    'onoise_<device> <part>'; `contributions` maps the names after 'onoise_' to densities (V/sqrt(Hz)).
    """
    names = set(contributions)

    def is_part(name):
        return any(name[:cut] in names for cut, character in enumerate(name) if character in "_ ")

    return {name: contributions[name] for name in sorted(names) if not is_part(name)}


def checked_totals(contributions, total):
    """Each device's total and their summed power, which must match the total output noise within 1%."""
    totals = device_totals(contributions)
    power = sum(value**2 for value in totals.values())
    if not total > 0 or abs(power / total**2 - 1.0) > 0.01:
        raise ValueError(f"device noise adds to {power**0.5:.4g}, not the total {total:.4g}")
    return totals, power


def share_outside(contributions, total, excluded):
    """Share of the output noise power made by devices whose path contains none of the excluded cells.

    The device totals must add up to the total output noise within 1%, or the summary is not trusted.
    """
    totals, power = checked_totals(contributions, total)
    kept = sum(value**2 for name, value in totals.items() if not any(cell in name for cell in excluded))
    return kept / power


def read_summary(text):
    """{name: density} and the total from 'onoise_NAME = VALUE' lines of an ngspice noise plot."""
    contributions = {}
    for line in text.splitlines():
        name, equals, value = line.partition("=")
        name = name.strip()
        if equals and name.startswith("onoise_"):
            contributions[name[len("onoise_"):]] = float(value)
    if "spectrum" not in contributions:
        raise ValueError("no onoise_spectrum in the noise summary")
    total = contributions.pop("spectrum")
    return contributions, total
