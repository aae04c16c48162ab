# ----------------------------------------------------------------------------------------------
# test_trim.py   tests of the production trim procedure
# ----------------------------------------------------------------------------------------------
"""Tests of the GOSTRIM production trim procedure (trim/gostrim_trim.py).

Inputs are tests/cases/trim/*.csv, written by tests/cases/trim/make_cases.py from
trim/map.json; nothing here hard-codes the map's numbers, so the suite holds after
the map changes once the generator is rerun. Model: "Sub-1 V, 4 nA CMOS Voltage
References with Digitally-Trimmable Temperature Coefficient", sections III-IV:
dVREF/dT = A*F(iF(c)) + B, optimum F* = -B/A. The OTP programming sequences are
typed in from the register map, not built with the procedure's constants.
"""
import json
import math
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "trim" / "gostrim_trim.py"
RTL = ROOT / "rtl" / "gostrim_trim.sv"
CASES = ROOT / "tests" / "cases" / "trim"
sys.path.insert(0, str(ROOT / "trim"))
sys.path.insert(0, str(CASES))
import gostrim_trim as gt  # noqa: E402
import make_cases as mc  # noqa: E402

MAP = gt.load_map()
FC = [mc.F(i) for i in MAP["if_nominal"]]
TC_SMALL = 0.1  # ppm/C: optimum exactly on a code, readings rounded to 1 uV

GOOD = {
    "nominal.csv": mc.TARGET,
    "nominal_hot_first.csv": mc.TARGET,
    "nominal_shuffled.csv": mc.TARGET,
    "part_b.csv": mc.TARGET_B,
}
# readings within the per-reading budget (review R17): accepted, pick within a code
WITHIN_BUDGET = {
    "budget_worst.csv": mc.TARGET,
    "budget_hot_big.csv": mc.TARGET,
    "budget_cold_big.csv": mc.TARGET,
}
# file -> a piece of its own error message
SEMANTIC_BAD = {
    "beyond_hot_big.csv": "fit residual",
    "beyond_cold_big.csv": "fit residual",
    "missing_reading.csv": "missing reading",
    "repeated_reading.csv": "repeated reading",
    "nonfinite.csv": "non-finite",
    "one_temperature.csv": "one temperature only",
    "three_temperatures.csv": "more than two temperatures",
    "two_codes.csv": "fewer than 3 codes",
    "dead_at_cold.csv": "outside the window",
    "out_of_window.csv": "outside the window",
    "unsettled.csv": "fit residual",
    "not_rising.csv": "not rising",
    "slope_low.csv": "fitted slope A",
    "slope_high.csv": "fitted slope A",
    "optimum_above.csv": "optimum above code 63",
    "optimum_below.csv": "optimum below code 0",
    "code_out_of_range.csv": "not an integer in 0..63",
}
SYNTAX_BAD = {
    "bad_header.csv": "bad header",
    "empty.csv": "bad header",
    "bad_number.csv": "cannot parse",
    "bad_columns.csv": "expected 3 columns",
    "code_not_integer.csv": "is not an integer",
}


def run_cli(*args, cwd=None):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, args)],
                          capture_output=True, text=True, cwd=cwd)


def assert_rejected(r, fragment):
    assert r.returncode == 2, r
    assert r.stderr == ""
    lines = r.stdout.splitlines()
    assert len(lines) == 1 and r.stdout.endswith("\n"), r.stdout
    assert lines[0].startswith("error: ") and fragment in lines[0], lines[0]


def model_readings(f_star, a_scale=1.0, codes=mc.NOMINAL_CODES):
    """Unrounded readings of a synthetic part (see make_cases.Part) and the part."""
    part = mc.Part(MAP, f_star, a_scale, codes)
    return [(c, t, part.vref(c, t)) for t in (mc.COLD, mc.HOT) for c in codes], part


# --- the committed inputs are those the generator makes from the current map --------

def test_cases_match_generator(tmp_path):
    subprocess.run([sys.executable, str(CASES / "make_cases.py"), str(tmp_path)],
                   check=True, capture_output=True)
    fresh = {p.name: p.read_text() for p in tmp_path.glob("*.csv")}
    committed = {p.name: p.read_text() for p in CASES.glob("*.csv")}
    stale = sorted(n for n in fresh.keys() | committed.keys() if fresh.get(n) != committed.get(n))
    assert not stale, (f"stale trim cases {stale}: run `python3 tests/cases/trim/make_cases.py` "
                       "(and delete any CSV it no longer writes)")


def test_every_case_is_tested():
    assert {p.name for p in CASES.glob("*.csv")} == (set(GOOD) | set(WITHIN_BUDGET)
                                                     | set(SEMANTIC_BAD) | set(SYNTAX_BAD))


# --- parts that are trimmed ------------------------------------------------------

@pytest.mark.parametrize("name", sorted(GOOD))
def test_cli_picks_the_optimum(name, tmp_path):
    r = run_cli(CASES / name, cwd=tmp_path)     # another cwd: default map still found
    assert r.returncode == 0 and r.stderr == ""
    m = re.fullmatch(r"code = (\d+)\ntc_ppm = (\d+\.\d+)\n", r.stdout)
    assert m, r.stdout
    assert int(m.group(1)) == GOOD[name]
    assert float(m.group(2)) < TC_SMALL


@pytest.mark.parametrize("name", sorted(GOOD))
def test_function_agrees_with_cli(name):
    code, tc = gt.pick(gt.read_readings(CASES / name), MAP)
    assert code == GOOD[name] and 0 <= tc < TC_SMALL
    out = run_cli(CASES / name, "--map", ROOT / "trim" / "map.json").stdout
    assert out == f"code = {code}\ntc_ppm = {tc:.3f}\n"


@pytest.mark.parametrize("a_scale", [0.75, 1.0, 1.25])
@pytest.mark.parametrize("target", [0, 1, 20, 37, 62, 63])
def test_pick_tracks_optimum(target, a_scale):
    rows, _ = model_readings(FC[target], a_scale, codes=[3, 25, 50, 61])
    code, tc = gt.pick(rows, MAP)
    assert code == target and tc < 1e-6


@pytest.mark.parametrize("frac, expected", [(0.3, 37), (0.7, 38), (-0.3, 37), (-0.7, 36)])
def test_pick_between_codes_and_tc_value(frac, expected):
    nb = 38 if frac > 0 else 36
    f_star = FC[37] + abs(frac) * (FC[nb] - FC[37])
    rows, part = model_readings(f_star)
    code, tc = gt.pick(rows, MAP)
    assert code == expected
    # TC = |A*(F(code) - F*)| / mean VREF at the code, in ppm/C
    v_mean = (part.vref(code, mc.COLD) + part.vref(code, mc.HOT)) / 2
    assert tc == pytest.approx(abs(part.a * (FC[code] - f_star)) / v_mean * 1e6, rel=1e-6)


@pytest.mark.parametrize("end, frac, ok", [(63, 0.4, True), (63, 0.6, False),
                                            (0, 0.4, True), (0, 0.6, False)])
def test_optimum_range_edge(end, frac, ok):
    # F* just inside / outside half a code step beyond the last / first code: never clamped
    nb = 62 if end == 63 else 1
    rows, _ = model_readings(FC[end] + frac * (FC[end] - FC[nb]))
    if ok:
        assert gt.pick(rows, MAP)[0] == end
    else:
        with pytest.raises(gt.TrimError, match="optimum (above|below)"):
            gt.pick(rows, MAP)


def test_numpy_codes_accepted():
    rows, _ = model_readings(FC[mc.TARGET])
    assert gt.pick([(np.int64(c), t, v) for c, t, v in rows], MAP)[0] == mc.TARGET


# --- per-reading error budget (review R17) ----------------------------------------

def test_budget_is_the_procedures():
    assert gt.READ_ERROR_V == mc.READ_ERROR_V


@pytest.mark.parametrize("name", sorted(WITHIN_BUDGET))
def test_within_budget_accepted(name):
    r = run_cli(CASES / name)
    assert r.returncode == 0, r.stdout
    code, _ = gt.pick(gt.read_readings(CASES / name), MAP)
    assert abs(code - WITHIN_BUDGET[name]) <= 1


@pytest.mark.parametrize("scale, ok", [(0.99, True), (1.01, False)])
def test_limit_is_the_worst_within_budget(scale, ok):
    # on a part that follows the law exactly, the worst sign pattern passes up to the budget
    # widened by the law's allowance, and is rejected just beyond
    rows, _ = model_readings(FC[mc.TARGET])
    x = np.array([FC[c] for c in mc.NOMINAL_CODES])
    edge = 1 + gt.LAW_RESID_V_PER_K / gt.fit_limit(x, mc.HOT - mc.COLD)
    bad = mc.worst_pattern(rows, FC, scale * edge * gt.READ_ERROR_V)
    if ok:
        gt.pick(bad, MAP)
    else:
        with pytest.raises(gt.TrimError, match="fit residual"):
            gt.pick(bad, MAP)


def test_fit_limit_known_answer():
    # two codes fit exactly: no residual whatever the errors; three equally spaced codes:
    # I - H has row sums 2/3, 4/3, 2/3, so 4/3 * 2e/span
    assert gt.fit_limit(np.array([1.0, 2.0]), 100.0) == pytest.approx(0.0, abs=1e-15)
    assert gt.fit_limit(np.array([1.0, 2.0, 3.0]), 100.0, 1e-3) == pytest.approx(4 / 3 * 2e-5)


# --- rejected inputs (review R8) --------------------------------------------------

@pytest.mark.parametrize("name", sorted(SEMANTIC_BAD))
def test_semantic_rejection(name):
    assert_rejected(run_cli(CASES / name), SEMANTIC_BAD[name])
    with pytest.raises(gt.TrimError, match=re.escape(SEMANTIC_BAD[name])):
        gt.pick(gt.read_readings(CASES / name), MAP)


@pytest.mark.parametrize("name", sorted(SYNTAX_BAD))
def test_syntax_rejection(name):
    assert_rejected(run_cli(CASES / name), SYNTAX_BAD[name])
    with pytest.raises(gt.TrimError, match=re.escape(SYNTAX_BAD[name])):
        gt.read_readings(CASES / name)


def test_unreadable_files(tmp_path):
    assert_rejected(run_cli(tmp_path / "nonexistent.csv"), "cannot read")
    assert_rejected(run_cli(tmp_path), "cannot read")              # a folder
    binary = tmp_path / "binary.csv"
    binary.write_bytes(b"code,temp_c,vref_v\n\xff\xfe\x00\n")
    assert_rejected(run_cli(binary), "cannot read")


def test_usage_error():
    assert_rejected(run_cli(), "usage")


@pytest.mark.parametrize("bad, fragment", [
    ((mc.TARGET, math.inf, 0.7), "non-finite"),
    ((mc.TARGET, mc.COLD, -math.inf), "non-finite"),
    ((float(mc.TARGET), mc.COLD, 0.7), "not an integer"),
    ((-1, mc.COLD, 0.7), "not an integer in 0..63"),
    ((mc.TARGET, mc.COLD), "is not (code, temp_c, vref_v)"),
    (None, "is not (code, temp_c, vref_v)"),
    ((mc.TARGET, mc.COLD, "0.7V"), "must be numbers"),
])
def test_function_rejects_bad_rows(bad, fragment):
    rows, _ = model_readings(FC[mc.TARGET])
    with pytest.raises(gt.TrimError, match=re.escape(fragment)):
        gt.pick(rows + [bad], MAP)


def _map_variants():
    m = json.loads((ROOT / "trim" / "map.json").read_text())
    for key in gt.MAP_KEYS:
        yield f"no_{key}", {k: v for k, v in m.items() if k != key}, "missing key"
    yield "if_63", {**m, "if_nominal": m["if_nominal"][:63]}, "if_nominal"
    ifn = list(m["if_nominal"])
    ifn[10], ifn[11] = ifn[11], ifn[10]
    yield "if_not_rising", {**m, "if_nominal": ifn}, "not strictly rising"
    yield "window", {**m, "vref_window_v": [0.9, 0.5]}, "vref_window_v"
    yield "groups", {**m, "groups": [1, 2, 4]}, "groups"


@pytest.mark.parametrize("label, bad_map, fragment",
                         list(_map_variants()), ids=[v[0] for v in _map_variants()])
def test_bad_map(label, bad_map, fragment, tmp_path):
    path = tmp_path / "map.json"
    path.write_text(json.dumps(bad_map))
    assert_rejected(run_cli(CASES / "nominal.csv", "--map", path), fragment)
    with pytest.raises(gt.TrimError, match=re.escape(fragment)):
        gt.pick(gt.read_readings(CASES / "nominal.csv"), bad_map)


def test_unreadable_map(tmp_path):
    assert_rejected(run_cli(CASES / "nominal.csv", "--map", tmp_path / "none.json"),
                    "cannot read map")
    junk = tmp_path / "junk.json"
    junk.write_text("{not json")
    assert_rejected(run_cli(CASES / "nominal.csv", "--map", junk), "not valid JSON")


# --- OTP programming sequence -----------------------------------------------------

def typed_sequence(code_hex):
    return ["poll 2 bit 4 clear max 1032",     # power-on load over
            "expect 2 0x02",                   # BLANK alone
            f"write 0 {code_hex}",
            f"expect 0 {code_hex}",
            "write 3 0xa5",
            "poll 2 bit 4 clear max 5128",     # 4096 + 1024 + 8 reads
            "expect 2 0x09"]                   # VALID | LOCK


@pytest.mark.parametrize("code, code_hex", [(0, "0x00"), (63, "0x3f"), (30, "0x1e"),
                                            (np.int64(45), "0x2d")])
def test_sequence_typed_in(code, code_hex):
    assert gt.program_sequence(code) == typed_sequence(code_hex)


def test_sequence_at_reset_code():
    # the read-back cannot tell an ignored write here: the closing STATUS check must stay
    r = MAP["reset_code"]
    seq = gt.program_sequence(r)
    assert seq == typed_sequence(f"0x{r:02x}")
    assert seq[-1] == "expect 2 0x09"


@pytest.mark.parametrize("bad", [-1, 64, 255, 30.0, True, "30", None])
def test_sequence_rejects_bad_code(bad):
    with pytest.raises(gt.TrimError, match=re.escape("not an integer in 0..63")):
        gt.program_sequence(bad)


def _rtl_value(pattern):
    m = re.search(pattern, RTL.read_text())
    assert m, f"{pattern!r} not found in {RTL.name}"
    return m.group(1)


def test_sequence_matches_register():
    # addresses, key, STATUS bit order and time-outs as the register holds them
    for name, addr in [("A_TRIM", gt.REG_TRIM), ("A_CTRL", gt.REG_CTRL),
                       ("A_STATUS", gt.REG_STATUS), ("A_PROG", gt.REG_PROG)]:
        assert int(_rtl_value(rf"localparam logic \[1:0\] {name}\s*=\s*2'd(\d+);")) == addr
    assert int(_rtl_value(r"localparam logic \[7:0\] KEY\s*=\s*8'h([0-9A-Fa-f]+);"), 16) \
        == gt.PROG_KEY
    rd = int(_rtl_value(r"localparam int unsigned RD_CYCLES\s*=\s*(\d+);"))
    pgm = int(_rtl_value(r"localparam int unsigned PGM_CYCLES\s*=\s*(\d+);"))
    assert gt.LOAD_POLL_MAX > rd and gt.PROG_POLL_MAX > pgm + rd
    fields = _rtl_value(r"A_STATUS:\s*rdata\s*=\s*\{([^}]*)\};").split(",")
    bits = [f.strip() for f in reversed(fields)][:6]           # bit 0 first
    assert bits == ["valid", "blank", "corrupt", "lock", "busy", "prog_fail"]
    assert (gt.ST_VALID, gt.ST_BLANK, gt.ST_CORRUPT, gt.ST_LOCK, 1 << gt.ST_BUSY_BIT,
            gt.ST_PROG_FAIL) == (1, 2, 4, 8, 16, 32)


@pytest.mark.parametrize("name", sorted(GOOD))
def test_cli_program_flag(name, tmp_path):
    plain = run_cli(CASES / name, cwd=tmp_path)
    r = run_cli(CASES / name, "--program", cwd=tmp_path)
    assert r.returncode == 0 and r.stderr == ""
    lines = r.stdout.splitlines()
    assert r.stdout.startswith(plain.stdout) and len(lines) == 2 + 7
    assert lines[0] == f"code = {GOOD[name]}"
    assert lines[2:] == typed_sequence(f"0x{GOOD[name]:02x}")


@pytest.mark.parametrize("name", ["slope_low.csv", "optimum_above.csv", "bad_header.csv",
                                  "missing_reading.csv"])
def test_cli_program_flag_rejected(name):
    fragment = {**SEMANTIC_BAD, **SYNTAX_BAD}[name]
    assert_rejected(run_cli(CASES / name, "--program"), fragment)
    assert_rejected(run_cli("--program", CASES / name), fragment)


def test_cli_program_flag_usage_error():
    assert_rejected(run_cli("--program"), "usage")


def test_help_holds_the_usage(tmp_path):
    # the tester's usage lives in --help: the input, both outputs, the bus lines and an example
    r = run_cli("--help", cwd=tmp_path)
    assert r.returncode == 0 and r.stderr == ""
    for piece in ["READINGS.csv", "code,temp_c,vref_v", "code = N", "tc_ppm = X",
                  "error: ...", "exits 2", "--program", "write A 0xDD", "expect A 0xDD",
                  "poll A bit B clear max K", "Bench use"]:
        assert piece in r.stdout, piece
    example = [line.strip().split("   ")[0] for line in r.stdout.splitlines()
               if re.match(r"    (write|expect|poll) \d", line)]
    assert example == typed_sequence("0x1e")                       # the code 30 example
