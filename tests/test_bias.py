import itertools
import re
from pathlib import Path

import pytest

from horlux import spice

NETLIST = Path(__file__).resolve().parent.parent / "netlists" / "bias.spice"
TEMPS = (-40, 27, 85)
SUPPLIES = (3.0, 3.3, 3.6)
OUTPUTS = ("core", "post", "dc", "inj")


LOADS = {
    "diodes": """Vcore core lcore 0
XL1 lcore lcore 0 0 sg13_hv_nmos w=2u l=2u
Vpost post lpost 0
XL2 lpost lpost 0 0 sg13_hv_nmos w=4u l=2u
Vdc dc ldc 0
XL3 ldc ldc 0 0 sg13_hv_nmos w=16u l=2u
Vinj linj inj 0
XL4 linj linj vdd vdd sg13_hv_pmos w=4u l=2u""",
    "low": """Vcore core 0 0.6
Vpost post 0 0.6
Vdc dc 0 0.6
Vinj vdd inj 0.8""",
    "high": """Vcore core 0 1.3
Vpost post 0 1.3
Vdc dc 0 1.3
Vinj vdd inj 1.5""",
}


def run_corner(mos, res, load="diodes"):
    deck = f"""bias output currents
.lib cornerMOShv.lib mos_{mos}
.lib cornerRES.lib res_{res}
.include {NETLIST}
Vdd vdd 0 3.3
Iref vdd ibias 20u
Xbias vdd 0 ibias core post dc inj bias
{LOADS[load]}
.control
set num_threads=1
foreach celsius {' '.join(map(str, TEMPS))}
  foreach supply {' '.join(map(str, SUPPLIES))}
    reset
    option temp=$celsius
    alter vdd dc = $supply
    op
    let core = i(vcore)
    let post = i(vpost)
    let dc = i(vdc)
    let inj = i(vinj)
    let pin = v(ibias)
    echo "point $celsius $supply $&core $&post $&dc $&inj $&pin"
  end
end
.endc
.end
"""
    log = spice.run(deck, name=f"bias_{mos}_{res}_{load}.sp")
    if re.search(r"gmin stepping failed|source stepping failed|transient op", log, re.IGNORECASE):
        raise spice.SimulationError(f"operating point did not converge at mos {mos}, res {res}")
    points = [line.split()[1:] for line in log.splitlines() if line.startswith("point ")]
    if len(points) != len(TEMPS) * len(SUPPLIES):
        raise spice.SimulationError(f"expected {len(TEMPS) * len(SUPPLIES)} points, got {len(points)}")
    return [[float(value) for value in point] for point in points]


@pytest.mark.parametrize("mos, res", list(itertools.product(("tt", "ss", "ff"), ("typ", "wcs", "bcs"))))
@pytest.mark.parametrize("load", sorted(LOADS))
def test_outputs_within_2_percent(mos, res, load):
    worst = 0.0
    for temp, supply, *values in run_corner(mos, res, load):
        currents = values[:4]
        for name, current in zip(OUTPUTS, currents):
            error = current / 20e-6 - 1
            assert abs(error) < 0.02, f"{name} {current:.4g} A at {temp} C, {supply} V"
            worst = max(worst, abs(error))
    print(f"mos {mos} res {res} load {load}: worst error {100 * worst:.3f} %")
