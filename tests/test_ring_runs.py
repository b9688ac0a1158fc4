import json
import re
import stat
import sys
import threading
import time
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import ring  # noqa: E402
import ring_post  # noqa: E402
from ring import BenchError  # noqa: E402


# TEMPLATE

def test_template_has_every_block():
    circuit, blocks = ring.split_template(ring.TEMPLATE.read_text())
    assert circuit.startswith("Lobrin ring tuning curves")
    assert ".control" not in circuit
    for name in ring.BEFORE_SEARCH + ["PRESET LEVEL", "WINDOW SWEEP", "BAND SWEEP", "OTHER LEVELS", "FURTHER LEVELS",
                                      "SUPPLY RIPPLE"]:
        assert name in blocks
    assert "set num_threads=1" in blocks["SETTINGS"]


def test_deck_holds_values_and_its_blocks_in_order():
    circuit, blocks = ring.split_template(ring.TEMPLATE.read_text())
    parts = ring.BEFORE_SEARCH + ["BAND SWEEP", "FURTHER LEVELS"]
    deck = ring.build_deck(circuit, blocks, parts, {"preset": "0.8", "t": "-40", "bands": "( 3 )"}, "/h.spice",
                           "/n.spice")
    lines = deck.splitlines()
    assert lines[0].startswith("Lobrin ring tuning curves")
    assert lines[1:3] == [".include /h.spice", ".include /n.spice"]
    control = deck[deck.index(".control"):]
    places = [control.index("set preset = 0.8")] + [control.index(f"* {part}\n") for part in parts]
    assert places == sorted(places)
    assert "set bands = ( 3 )" in control and "* PRESET LEVEL" not in control and "* SUPPLY RIPPLE" not in control
    assert control.count(".control") == 1 and lines[-2:] == [".endc", ".end"]
    with pytest.raises(BenchError, match="no NOISE block"):
        ring.build_deck(circuit, blocks, ["BAND SWEEP", "NOISE"], {}, "/h.spice", "/n.spice")


def test_levels_hold_two_periods_of_the_least_frequency():
    _, blocks = ring.split_template(ring.TEMPLATE.read_text())
    found = re.findall(r"^set level_time = (\d+)n$", blocks["SETTINGS"], re.M)
    assert len(found) == 1
    flat = float(found[0]) * 1e-9 - 0.1e-9
    assert flat - ring_post.SETTLE_S >= 2e-6 / ring_post.LEAST_MHZ
    # kick edges, settling and the ramp are the only fixed times left in the sweeps
    for part in ("BAND SWEEP", "OTHER LEVELS", "FURTHER LEVELS"):
        times = set(re.findall(r"(?<![\w.])(\d+\.?\d*)n\b", blocks[part]))
        assert times <= {"0.1", "0.15", "0.25", "0.3", "1.5"}, part


@pytest.mark.parametrize("text", [
    "title\nV1 a 0 1\n.end\n",
    "title\n.control\n* SETTINGS\nset a = 1\n",
    "title\n.control\nset a = 1\n.endc\n.end\n",
    "title\n.control\n* Settings\n.endc\n.end\n",
])
def test_garbled_template_fails(text):
    with pytest.raises(BenchError):
        ring.split_template(text)


# NGSPICE OUTPUT

def test_expected_measure_failures_pass_and_others_fail():
    ring.check_log("band_27_0", "Error: measure  tr2  when(WHEN) : out of interval\n"
                                " meas tran tr2 when diff=0 rise=3 from=1e-9 to=2e-9 failed!\n"
                                "Error: measure  tr1  when(WHEN) : out of interval\n")
    for text in ("Error: measure  ring_current  avg : out of interval\n", "Error: no such vector v(o4p)\n",
                 "doAnalyses: TRAN:  Timestep too small; time = 1e-9\n", "fatal error in the matrix\n",
                 "ngspice.c: simulation(s) aborted\n"):
        with pytest.raises(BenchError, match="^band_27_0: ngspice failed"):
            ring.check_log("band_27_0", text)


def test_echoed_reads_the_last_value():
    text = "preset_v = 0.8\nsupply = 1.8\npreset_v = 0.809202\nnearest = 12.5 0.85\n"
    assert ring.echoed(text, "preset_v", "preset") == "0.809202"
    assert ring.echoed(text, "nearest", "band", count=2) == ["12.5", "0.85"]
    assert ring.echoed_all("extend = 1271\nx\nextend = 1273\n", "extend", "band") == ["1271", "1273"]
    assert ring.echoed_all("preset_mhz = 0\n", "extend", "band") == []


@pytest.mark.parametrize("text", ["", "preset = 0.8\n", "preset_v = nan\n", "preset_v = 0.8 V\n", "preset_v = x\n",
                                  "preset_v = \n", "preset_v = inf\n"])
def test_echoed_missing_or_garbled_names_the_run(text):
    with pytest.raises(BenchError, match="^preset: "):
        ring.echoed(text, "preset_v", "preset")


def test_echoed_needs_every_word():
    with pytest.raises(BenchError, match="garbled nearest"):
        ring.echoed("nearest = 12.5\n", "nearest", "band_27_1", count=2)
    with pytest.raises(BenchError, match="garbled extend"):
        ring.echoed_all("extend = 1271 x\n", "extend", "band_27_1")


# SEARCH

def test_temperatures_start_at_the_corner():
    assert ring.sweep_temperatures("27") == ["27", "-40", "125"]
    assert ring.sweep_temperatures("125") == ["125", "-40"]
    assert ring.sweep_temperatures("-40") == ["-40", "125"]


def test_nearest_point_takes_the_least_error_in_both_orders():
    results = {band: ("1E+12", "0", "0.8") for band in range(8)}
    assert ring.nearest_point(results) == ("0", "0.8")
    results[2] = ("40.5", "2", "0.75")
    results[6] = ("12.25", "6", "0.85")
    assert ring.nearest_point(results) == ("6", "0.85")
    results[2], results[6] = ("12.25", "2", "0.85"), ("40.5", "6", "0.75")
    assert ring.nearest_point(results) == ("2", "0.85")
    results[6] = ("12.25", "6", "0.75")
    assert ring.nearest_point(results) == ("2", "0.85")


def test_picked_bands_nearest_each_target():
    found = ["600", "700", "760", "820", "880", "990", "1100", "1200"]
    assert ring.picked_bands(found) == [2, 4, 5]
    assert ring.picked_bands(found[::-1]) == [2, 3, 5]


def test_picked_bands_take_a_second_band_within_three_percent():
    # 860 MHz is 15 MHz from 875 against the 5 of 880, inside 3 % of 875 MHz (26.25)
    found = ["600", "700", "760", "860", "880", "990", "1100", "1200"]
    assert ring.picked_bands(found) == [2, 3, 4, 5]
    # 830 is 45 MHz away, outside it
    found[3] = "830"
    assert ring.picked_bands(found) == [2, 4, 5]


def test_picked_bands_of_stopped_bands():
    assert ring.picked_bands(["0"] * 8) == list(range(8))
    with pytest.raises(BenchError, match="7 band frequencies"):
        ring.picked_bands(["800"] * 7)
    with pytest.raises(ValueError):
        ring.picked_bands(["800"] * 7 + ["x"])


def test_join_files_keeps_the_order_and_fails_on_a_missing_part(tmp_path):
    (tmp_path / "a.txt").write_text("a\n")
    (tmp_path / "b.txt").write_text("b\n")
    ring.join_files(tmp_path, ["b.txt", "a.txt"], "all.txt")
    assert (tmp_path / "all.txt").read_text() == "b\na\n"
    with pytest.raises(BenchError, match="cannot read c.txt"):
        ring.join_files(tmp_path, ["a.txt", "c.txt"], "all.txt")


# SCHEDULE

def test_gate_takes_the_lowest_rank_first():
    gate = ring.Gate(1)
    started = []
    release = threading.Event()

    def job(name, rank, hold):
        with gate.slot(rank):
            started.append(name)
            hold.wait(5)

    done = threading.Event()
    done.set()
    threads = [threading.Thread(target=job, args=("first", 5, release))]
    threads[0].start()
    while not started:
        time.sleep(0.01)
    for name, rank in (("late", 4), ("urgent", 0), ("middle", 2), ("later", 4)):
        threads.append(threading.Thread(target=job, args=(name, rank, done)))
        threads[-1].start()
        time.sleep(0.05)
    release.set()
    for thread in threads:
        thread.join(5)
    assert started == ["first", "urgent", "middle", "late", "later"]


def test_gate_keeps_to_its_slots():
    gate = ring.Gate(2)
    running, most = [0], [0]
    lock = threading.Lock()

    def job():
        with gate.slot(1):
            with lock:
                running[0] += 1
                most[0] = max(most[0], running[0])
            time.sleep(0.05)
            with lock:
                running[0] -= 1

    threads = [threading.Thread(target=job) for _ in range(6)]
    for thread in threads:
        thread.start()
    for thread in threads:
        thread.join(5)
    assert most[0] == 2 and running[0] == 0


def test_stopped_gate_runs_nothing_more():
    gate = ring.Gate(1)
    gate.stop()
    with pytest.raises(BenchError, match="stopped"):
        with gate.slot(0):
            pass


# RUNS AGAINST A STAND-IN FOR NGSPICE

FAKE = r'''#!PYTHON
import json, re, sys
from pathlib import Path
deck = Path(sys.argv[-1]).read_text()
log = Path(sys.argv[sys.argv.index("-o") + 1])
table = json.loads((Path(__file__).parent / "table.json").read_text())
control = deck[deck.index(".control"):]
values = dict(re.findall(r"^set (\w+) = (.+)$", control[:control.index("* SETTINGS")], re.M))
parts = re.findall(r"^\* ([A-Z ]+)$", control, re.M)
name = Path(sys.argv[-1]).stem.removeprefix("ring_")
bands = values.get("bands", "( )").strip("( )").split()
lines = []
if name in table.get("exit", []):
    sys.exit(1)
if "PRESET LEVEL" in parts:
    Path("ring_preset.txt").write_text("preset\n")
    lines = ["preset_v = 0.809202", "supply = 1.8", "corner_temp = " + table["corner"]]
if "WINDOW SWEEP" in parts:
    for sweep in ("sink_at", "sink_mid", "source_mid", "source_at"):
        Path(f"ring_window_{sweep}.txt").write_text(sweep + "\n")
    lines = ["done = 1"]
if "SUPPLY RIPPLE" in parts:
    Path("ring_ripple.txt").write_text("ripple\n")
    lines = ["ring_power_mw = 2.5", f"ripple point: band {values['best_band']}, vctrl {values['best_vc']} V"]
if "BAND SWEEP" in parts or "OTHER LEVELS" in parts:
    Path(values["output"]).write_text(name + "\n")
    keys = table["extend"].get(name, [])
    lines = [f"extend = {key}" for key in keys]
    if "BAND SWEEP" in parts:
        lines += [f"preset_mhz_{band} = " + table["mhz"][values["t"]][int(band)] for band in bands]
        if values["t"] == values["tcorner"]:
            lines.append("nearest = " + table["nearest"].get(bands[0], "1E+12 0 0.8"))
    if keys and name not in table.get("no_further", []):
        Path(values["further_output"]).write_text(" ".join(f"further_{key}" for key in keys) + "\n")
    lines.append("done = 1")
if name not in table.get("quiet", []):
    log.write_text("\n".join(lines + table.get("log", {}).get(name, [])) + "\n")
'''

TABLE = {
    "corner": "27",
    "mhz": {"27": ["0"] * 8,
            "-40": ["600", "700", "760", "860", "880", "990", "1100", "1200"],
            "125": ["500", "560", "640", "745", "800", "870", "965", "1010"]},
    "nearest": {"4": "30.1 4 0.75", "5": "12.5 5 0.85", "6": "12.5 6 0.75"},
    "extend": {"band_27_6": [1276], "band_27_7": [1277], "others_125_3": [2253]},
}


@pytest.fixture
def bench(tmp_path, monkeypatch):
    tools = tmp_path / "tools"
    tools.mkdir()
    fake = tools / "ngspice"
    fake.write_text(FAKE.replace("PYTHON", sys.executable))
    fake.chmod(fake.stat().st_mode | stat.S_IEXEC)
    folder = tmp_path / "run"
    folder.mkdir()
    for name in ("header.spice", "cells.spice"):
        (folder / name).write_text("* stand-in\n")
    monkeypatch.setenv("PATH", f"{tools}:{Path(sys.executable).parent}:/usr/bin:/bin")
    monkeypatch.setenv("SIGNOFF_HEADER", str(folder / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(folder / "cells.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))

    def make(**changes):
        (tools / "table.json").write_text(json.dumps({**TABLE, **changes}))
        return ring.Bench()
    return make


def test_runs_in_order_of_need(bench, capsys):
    found = bench()
    ring.run_bench(found)
    printed = capsys.readouterr().out.splitlines()
    assert printed == ["preset_v = 0.809202", "ring_power_mw = 2.5", "ripple point: band 5, vctrl 0.85 V"]
    sweep = (found.folder / "ring_sweep.txt").read_text().split()
    bands = [f"band_27_{band}" for band in range(8)]
    bands += ["band_-40", "band_125"]
    # picked at 125 C, run at -40 C, and the other way round
    others = ["others_-40_3", "others_-40_5", "others_-40_6", "others_-40_7",
              "others_125_2", "others_125_3", "others_125_4", "others_125_5"]
    assert sweep == bands + others + ["further_1276", "further_1277", "further_2253"]
    for name in ("sink_at", "sink_mid", "source_mid", "source_at"):
        assert (found.folder / f"ring_window_{name}.txt").is_file()
    deck = (found.folder / "ring_band_-40.sp").read_text()
    assert "set bands = ( 0 1 2 3 4 5 6 7 )" in deck and "set preset = 0.809202" in deck and "set tcorner = 27" in deck


def test_extreme_corner_skips_its_own_other_levels(bench, capsys):
    found = bench(corner="125", mhz={"125": TABLE["mhz"]["125"], "-40": TABLE["mhz"]["-40"]},
                  extend={"band_125_6": [2256]})
    ring.run_bench(found)
    sweep = (found.folder / "ring_sweep.txt").read_text().split()
    assert sweep[9:] == ["others_-40_3", "others_-40_5", "others_-40_6", "others_-40_7", "further_2256"]


@pytest.mark.parametrize("changes, message", [
    ({"exit": ["band_-40"]}, "^band_-40: ngspice failed .exit 1"),
    ({"exit": ["ripple"]}, "^ripple: ngspice failed .exit 1"),
    ({"log": {"window": ["Error: unknown parameter (pwl)"]}}, "^window: ngspice failed"),
    ({"log": {"others_-40_6": ["doAnalyses: TRAN:  Timestep too small"]}}, "^others_-40_6: ngspice failed"),
    ({"quiet": ["preset"]}, "^preset: no preset_v"),
    ({"quiet": ["band_27_2"]}, "^band_27_2: no done"),
    ({"quiet": ["others_125_4"]}, "^others_125_4: no done"),
    ({"quiet": ["window"]}, "^window: no done"),
    ({"nearest": {"5": "12.5 5"}}, "^band_27_5: garbled nearest"),
    ({"mhz": {**TABLE["mhz"], "125": ["500"] * 7 + ["x"]}}, "^band_125: garbled preset_mhz_7"),
    ({"no_further": ["band_27_7"]}, "^band_27_7: ngspice wrote no ring_band_27_7_further.txt"),
])
def test_a_failed_run_stops_the_bench_with_its_name(bench, changes, message):
    with pytest.raises(BenchError, match=message):
        ring.run_bench(bench(**changes))


def test_a_missing_output_fails(bench, tmp_path):
    found = bench()
    fake = tmp_path / "tools" / "ngspice"
    fake.write_text(fake.read_text().replace('Path("ring_ripple.txt").write_text("ripple\\n")', "pass"))
    with pytest.raises(BenchError, match="^ripple: ngspice wrote no ring_ripple.txt"):
        ring.run_bench(found)


def test_missing_environment_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(BenchError, match="SIGNOFF_HEADER"):
        ring.Bench()
