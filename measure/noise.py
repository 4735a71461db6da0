import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure import figures, response, wrdata

FREQUENCY = 800e3


def measure(folder):
    noise = wrdata.read(folder / "noise_lp.txt", ["frequency", "lp_noise", "inoise_spectrum"])
    gain = wrdata.read(folder / "noise_gain.txt", ["frequency", "lp"])
    output = response.magnitude_at(noise["frequency"], noise["lp_noise"], FREQUENCY)
    lp_gain = response.magnitude_at(gain["frequency"], gain["lp"], FREQUENCY)
    referred = output / lp_gain
    # ngspice refers the output noise to the source by the same gain, so the two must agree
    own = response.magnitude_at(noise["frequency"], noise["inoise_spectrum"], FREQUENCY)
    if abs(own / referred - 1) > 0.02:
        raise figures.MeasureError(f"the input-referred noise is {referred:.4g} A/rtHz from the LP gain but {own:.4g} A/rtHz from ngspice")
    return {"in_noise_pa": referred * 1e12, "lp_noise_out_pa": output * 1e12, "lp_gain_800k_db": 20 * math.log10(lp_gain)}


if __name__ == "__main__":
    figures.main(measure)
