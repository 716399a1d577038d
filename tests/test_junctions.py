import os
import re
import subprocess
import tomllib

from kayem import spice

ROOT = spice.ROOT
NFIN = re.compile(r"\bnfin=(\{[^}]*\}|\S+)")
PARAMETERS = ("asej", "adej", "psej", "pdej")


def device_lines():
    paths = sorted(ROOT.glob("circuits/**/*.sp")) + sorted(ROOT.glob("benches/*.sp"))
    for path in paths:
        for number, line in enumerate(path.read_text().splitlines(), 1):
            if line.startswith("N"):
                yield f"{path.relative_to(ROOT)}:{number}", line.split("$")[0]


def test_every_device_carries_its_junctions_by_its_own_fin_count():
    lines = list(device_lines())
    assert len(lines) > 500
    wrong = []
    for place, line in lines:
        fins = NFIN.search(line)
        if not fins:
            wrong.append(f"{place}: no nfin")
            continue
        count = fins.group(1).strip("{}")
        expected = {"asej": f"{{jarea({count})}}", "adej": f"{{jarea({count})}}",
                    "psej": f"{{jperim({count})}}", "pdej": f"{{jperim({count})}}"}
        for name in PARAMETERS:
            given = re.search(rf"\b{name}=(\{{[^}}]*\}}|\S+)", line)
            if not given or given.group(1) != expected[name]:
                wrong.append(f"{place}: {name}")
    assert wrong == []


def test_the_rule_is_in_every_signoff_header():
    config = tomllib.loads((ROOT / "signoff" / "kayem.toml").read_text())
    assert "circuits/junctions.sp" in config["spice"]["include"]


def test_a_ten_fin_drain_carries_its_junction(tmp_path):
    deck = f"""junction check
.include {ROOT}/circuits/junctions.sp
.include $PDK_ROOT/asap7/models/ngspice/7nm_TT.pm
Vgate gate 0 0
Vbare bare 0 dc 0.35 ac 1
Vjunction junction 0 dc 0.35 ac 1
Nbare bare gate 0 0 nmos_lvt l=20n nfin=10
Njunction junction gate 0 0 nmos_lvt l=20n nfin=10 asej={{jarea(10)}} adej={{jarea(10)}} psej={{jperim(10)}} pdej={{jperim(10)}}
.control
pre_osdi $PDK_ROOT/asap7/models/osdi/bsimcmg.osdi
set num_threads=1
ac lin 1 1e9 1e9
print imag(i(vbare))/(2*pi*1e9)*1e18 imag(i(vjunction))/(2*pi*1e9)*1e18
.endc
.end
"""
    deck = deck.replace("$PDK_ROOT", os.environ["PDK_ROOT"])
    (tmp_path / "junction.sp").write_text(deck)
    text = subprocess.run(["ngspice", "-b", "junction.sp"], cwd=tmp_path, capture_output=True,
                          text=True, check=True).stdout
    values = [abs(float(line.split("=")[1])) for line in text.splitlines() if "imag(" in line and "=" in line]
    assert len(values) == 2
    bare, junction = values
    # drain capacitance in aF: gate overlap alone, then with both junctions
    assert 90 < bare < 140
    assert 220 < junction < 320
