#!/usr/bin/env python3
# ----------------------------------------------------------------------------------------------
# gostrim_trim.py   production trim procedure and tester command
# ----------------------------------------------------------------------------------------------
# Picks the TC trim code from readings at two temperatures; --help gives the tester's usage.
# Model ("Sub-1 V, 4 nA ...", sections III-IV): VREF(T) = VT0 + (T/TR)*(n*UTR*F(iF) + KVT) at
# the load's iF, so alpha = dVREF/dT = A*F(iF) + B, A = n*UTR/TR, B = KVT/TR, zero at F* = -B/A.
# Code c sets the load to n0 + c units, at iF = if_nominal[c] of the map.
import argparse
import json
import math
import os
import sys

import numpy as np

NCODES = 64
HEADER = ["code", "temp_c", "vref_v"]
A_TOLERANCE = 0.40  # fitted A must lie within +/-40 % of slope_nominal_v_per_k
# Per-reading error budget (review R17): tester repeatability 50 uV plus 3 sigma of VREF noise
# over the tester's read, 0.1 to 25 Hz (81 uV rms at worst, benches/noise.sp at ff_hot), rounded
# up. The residual limit is the largest residual that errors within it can give (fit_limit), plus
# the law's own: alpha is linear in F only to first order (n and the curvature terms move with iF),
# up to 1.9 uV/K at tt in error-free readings (trim bench, law_resid_uvk; own row law_residual).
READ_ERROR_V = 0.30e-3
LAW_RESID_V_PER_K = 4.0e-6
MAP_KEYS = ("n0", "groups", "reset_code", "if_nominal",
            "slope_nominal_v_per_k", "vref_window_v")

# ---- register map ----------------------------------------------------------------------------
REG_TRIM        = 0
REG_CTRL        = 1
REG_STATUS      = 2
REG_PROG        = 3
PROG_KEY        = 0xA5
ST_VALID        = 1 << 0
ST_BLANK        = 1 << 1
ST_CORRUPT      = 1 << 2
ST_LOCK         = 1 << 3
ST_BUSY_BIT     = 4
ST_PROG_FAIL    = 1 << 5
RD_CYCLES       = 1024          # OTP read time-out, clk cycles
PGM_CYCLES      = 4096          # OTP program time-out, clk cycles
POLL_SLACK      = 8             # reads beyond the time-outs
LOAD_POLL_MAX   = RD_CYCLES + POLL_SLACK
PROG_POLL_MAX   = PGM_CYCLES + RD_CYCLES + POLL_SLACK

DEFAULT_MAP = os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))),
                           "trim", "map.json")


class TrimError(Exception):
    """A rejected input: the part gets no code."""


def F(i):
    """F(i) = sqrt(1+i) - 2 + ln(sqrt(1+i) - 1)  (paper, section III)."""
    s = np.sqrt(1.0 + np.asarray(i, dtype=float))
    return s - 2.0 + np.log(s - 1.0)


def _is_num(x):
    return isinstance(x, (int, float)) and not isinstance(x, bool) and math.isfinite(x)


def _is_int(x):
    return isinstance(x, int) and not isinstance(x, bool)


def check_map(m):
    """Validate a trim map dict; raise TrimError naming the problem."""
    if not isinstance(m, dict):
        raise TrimError("map: not a JSON object")
    missing = [k for k in MAP_KEYS if k not in m]
    if missing:
        raise TrimError("map: missing key(s) " + ", ".join(missing))
    ifn = m["if_nominal"]
    if not (isinstance(ifn, list) and len(ifn) == NCODES
            and all(_is_num(x) and x > 0 for x in ifn)):         # F(i) needs i > 0
        raise TrimError(f"map: if_nominal must be {NCODES} finite positive numbers")
    if any(b <= a for a, b in zip(ifn, ifn[1:])):
        raise TrimError("map: if_nominal is not strictly rising with code")
    if not (_is_int(m["n0"]) and m["n0"] >= 1):
        raise TrimError("map: n0 must be a positive integer")
    g = m["groups"]
    # code c inserts sum(groups[k] for set bits k): n0 + c units needs sum(groups) = 63
    if not (isinstance(g, list) and g and all(_is_int(x) and x > 0 for x in g)
            and sum(g) == NCODES - 1):
        raise TrimError(f"map: groups must be positive integers adding up to {NCODES - 1}")
    if not (_is_int(m["reset_code"]) and 0 <= m["reset_code"] < NCODES):
        raise TrimError(f"map: reset_code must be an integer in 0..{NCODES - 1}")
    s = m["slope_nominal_v_per_k"]
    if not (_is_num(s) and s != 0):
        raise TrimError("map: slope_nominal_v_per_k must be a finite non-zero number")
    w = m["vref_window_v"]
    if not (isinstance(w, list) and len(w) == 2 and all(_is_num(x) for x in w) and 0 < w[0] < w[1]):
        raise TrimError("map: vref_window_v must be [low, high] with 0 < low < high")
    return m


def load_map(path=DEFAULT_MAP):
    try:
        with open(path, encoding="utf-8") as f:
            m = json.load(f)
    except (OSError, UnicodeDecodeError) as e:
        raise TrimError(f"cannot read map {path}: {e.strerror if isinstance(e, OSError) else e}")
    except ValueError as e:
        raise TrimError(f"map {path} is not valid JSON: {e}")
    return check_map(m)


def read_readings(path):
    """Parse READINGS.csv into [(code, temp_c, vref_v), ...]; syntax errors only."""
    try:
        with open(path, encoding="utf-8") as f:
            text = f.read()
    except OSError as e:
        raise TrimError(f"cannot read {path}: {e.strerror}")
    except UnicodeDecodeError:
        raise TrimError(f"cannot read {path}: not a UTF-8 text file")
    lines = text.splitlines()
    if not lines or [x.strip() for x in lines[0].split(",")] != HEADER:
        raise TrimError("bad header: the first line must be " + ",".join(HEADER))
    rows = []
    for n, line in enumerate(lines[1:], start=2):
        if not line.strip():
            continue  # blank lines (e.g. a trailing one) carry no reading
        fields = [x.strip() for x in line.split(",")]
        if len(fields) != 3:
            raise TrimError(f"line {n}: expected 3 columns, found {len(fields)}")
        try:
            code = int(fields[0])
        except ValueError:
            raise TrimError(f"line {n}: code {fields[0]!r} is not an integer")
        try:
            temp, vref = float(fields[1]), float(fields[2])
        except ValueError:
            raise TrimError(f"line {n}: cannot parse {line.strip()!r} as numbers")
        rows.append((code, temp, vref))
    return rows


def fit_limit(x, span_k, read_error_v=READ_ERROR_V):
    """Largest fit residual (V/K) that errors of readings each within +/-read_error_v can give.

    A code's two-point slope carries (e_hot - e_cold)/span, at most 2e/span; the least-squares
    residual is (I - H) times those errors, so its worst case is the largest row sum of |I - H|.
    """
    X = np.column_stack([x, np.ones_like(x)])
    M = np.eye(len(x)) - X @ np.linalg.solve(X.T @ X, X.T)
    return float(np.max(np.abs(M).sum(axis=1)) * 2 * read_error_v / span_k)


def pick(readings, trim_map):
    """Return (code, tc_ppm) for readings [(code, temp_c, vref_v), ...]; raise TrimError."""
    m = check_map(trim_map)
    Fc = F(m["if_nominal"])                     # F(iF(c)) for c = 0..63
    lo, hi = m["vref_window_v"]

    # --- each reading on its own -------------------------------------------
    table = {}                                  # (code, temp) -> vref
    for row in readings:
        try:
            code, temp, vref = row
        except (TypeError, ValueError):
            raise TrimError(f"reading {row!r} is not (code, temp_c, vref_v)")
        if not (_is_int(code) or isinstance(code, np.integer)) or not 0 <= code < NCODES:
            raise TrimError(f"code {code!r} is not an integer in 0..{NCODES - 1}")
        try:
            code, temp, vref = int(code), float(temp), float(vref)
        except (TypeError, ValueError):
            raise TrimError(f"reading {row!r}: temp_c and vref_v must be numbers")
        if not (math.isfinite(temp) and math.isfinite(vref)):
            raise TrimError(f"non-finite value at code {code}: temp_c={temp}, vref_v={vref}")
        if (code, temp) in table:
            raise TrimError(f"repeated reading: code {code} at {temp:g} C twice")
        table[(code, temp)] = vref

    # --- the set of readings -------------------------------------------------
    temps = sorted({t for _, t in table})
    if len(temps) < 2:
        raise TrimError("one temperature only: need readings at two temperatures")
    if len(temps) > 2:
        raise TrimError("more than two temperatures: " + ", ".join(f"{t:g}" for t in temps))
    t_cold, t_hot = temps
    codes = sorted({c for c, _ in table})
    for c in codes:
        for t in temps:
            if (c, t) not in table:
                raise TrimError(f"missing reading: code {c} has no reading at {t:g} C")
    if len(codes) < 3:
        raise TrimError(f"fewer than 3 codes measured ({len(codes)})")
    for (c, t), v in sorted(table.items()):
        if not lo <= v <= hi:
            raise TrimError(f"reading outside the window {lo:g}..{hi:g} V: "
                            f"code {c} at {t:g} C reads {v:.6f} V")
    for t in temps:                             # VREF rises with code (A > 0, F rising)
        for a, b in zip(codes, codes[1:]):
            if not table[(b, t)] > table[(a, t)]:
                raise TrimError(f"VREF not rising with code at {t:g} C: code {b} "
                                f"({table[(b, t)]:.6f} V) <= code {a} ({table[(a, t)]:.6f} V)")

    # --- fit alpha_c = A*F(iF(c)) + B --------------------------------------
    cold = np.array([table[(c, t_cold)] for c in codes])
    hot = np.array([table[(c, t_hot)] for c in codes])
    x = Fc[codes]
    alpha = (hot - cold) / (t_hot - t_cold)     # per-code two-point slope, V/K
    design = np.column_stack([x, np.ones_like(x)])
    (A, B), *_ = np.linalg.lstsq(design, alpha, rcond=None)
    a_nom = m["slope_nominal_v_per_k"]
    if not abs(A / a_nom - 1.0) <= A_TOLERANCE:
        raise TrimError(f"fitted slope A = {A:.4e} V/K is outside +/-{A_TOLERANCE:.0%} "
                        f"of the nominal {a_nom:.4e} V/K")

    # --- the code whose predicted alpha is nearest zero -----------------------
    alpha_pred = A * Fc + B
    best = int(np.argmin(np.abs(alpha_pred)))
    resid = np.abs(alpha - (A * x + B))
    limit = fit_limit(x, t_hot - t_cold) + LAW_RESID_V_PER_K
    worst = int(np.argmax(resid))
    if resid[worst] > limit:
        raise TrimError(f"fit residual too large: code {codes[worst]} slope is "
                        f"{resid[worst]:.3e} V/K off the fit (limit {limit:.3e} V/K, from "
                        f"+/-{READ_ERROR_V * 1e3:.2f} mV a reading and the law's "
                        f"{LAW_RESID_V_PER_K:.1e} V/K); re-measure")

    # --- optimum F* = -B/A must lie inside the code range (never clamp) -------
    f_star = -B / A
    f_low = Fc[0] - abs(Fc[1] - Fc[0]) / 2
    f_high = Fc[-1] + abs(Fc[-1] - Fc[-2]) / 2
    if f_star < f_low:
        raise TrimError(f"optimum below code 0: F* = {f_star:.4f} < {f_low:.4f}")
    if f_star > f_high:
        raise TrimError(f"optimum above code {NCODES - 1}: F* = {f_star:.4f} > {f_high:.4f}")

    # --- predicted TC at the pick ---------------------------------------------
    # mean VREF = VT0 + Tmean*(A*F + B) is linear in F: fit it, predict at the pick
    mean_v = (hot + cold) / 2
    k, v0 = np.polyfit(x, mean_v, 1)
    v_pick = k * Fc[best] + v0
    if not v_pick > 0:
        raise TrimError(f"predicted VREF at code {best} is {v_pick:.4f} V, not positive")
    tc_ppm = abs(alpha_pred[best]) / v_pick * 1e6   # ppm/C
    return best, float(tc_ppm)


def program_sequence(code):
    """Bus lines that program code into a blank part's OTP word; raise TrimError."""
    if not (_is_int(code) or isinstance(code, np.integer)) or not 0 <= code < NCODES:
        raise TrimError(f"code {code!r} is not an integer in 0..{NCODES - 1}")
    code = int(code)
    return [
        f"poll {REG_STATUS} bit {ST_BUSY_BIT} clear max {LOAD_POLL_MAX}",
        f"expect {REG_STATUS} 0x{ST_BLANK:02x}",
        f"write {REG_TRIM} 0x{code:02x}",
        f"expect {REG_TRIM} 0x{code:02x}",
        f"write {REG_PROG} 0x{PROG_KEY:02x}",
        f"poll {REG_STATUS} bit {ST_BUSY_BIT} clear max {PROG_POLL_MAX}",
        f"expect {REG_STATUS} 0x{ST_VALID | ST_LOCK:02x}",
    ]


# ---- --help: the tester's usage (doc/datasheet.md, sections 2 and 11) ------------------------
HELP_DESCRIPTION = """\
Pick the GOSTRIM TC trim code from readings at two temperatures.

READINGS.csv has one header line `code,temp_c,vref_v`, then one reading a row
(three or more codes, each at the same two temperatures, rows in any order).
On success it prints exactly
    code = N
    tc_ppm = X
and exits 0. On a rejected input it prints one line `error: ...` to stdout and
exits 2 (design review R8: a bad but finite reading must never become a code);
a rejected part gets no bus sequence, with or without --program."""

EXAMPLE_CODE = 30
EXAMPLE_NOTES = ("the power-on load ends", "BLANK alone: an unprogrammed part", "TRIM = code",
                 "read back", "PROG key", "programming and its read-back end",
                 "VALID | LOCK, PROG_FAIL clear")           # one a line of program_sequence
HELP_EPILOG = f"""\
With --program the two lines are followed by the register-bus sequence that
programs code N into the OTP word, one bus operation a line, run in order:
    write A 0xDD                  write byte DD to address A
    expect A 0xDD                 read address A; the part fails unless all 8 bits read DD
    poll A bit B clear max K      read address A until bit B reads 0; the part fails
                                  if it still reads 1 at the K-th read
A is decimal ({REG_TRIM} TRIM, {REG_CTRL} CTRL, {REG_STATUS} STATUS, {REG_PROG} PROG), DD two
lower-case hex digits, B and K decimal. For code {EXAMPLE_CODE}:
""" + "".join(f"    {line:<30}{note}\n" for line, note in
              zip(program_sequence(EXAMPLE_CODE), EXAMPLE_NOTES)) + f"""\
K counts reads, not time: a read takes at least one bus clk cycle, and BUSY is
high for at most {RD_CYCLES} cycles of the load, or {PGM_CYCLES} + {RD_CYCLES} cycles of programming
and its read-back (rtl/gostrim_trim.sv, RD_CYCLES and PGM_CYCLES), plus
{POLL_SLACK} reads (POLL_SLACK) for the state changes. At the reset code the TRIM read-back
cannot tell an ignored write from a taken one; the closing STATUS check does.

Bench use:  from gostrim_trim import load_map, pick, program_sequence, TrimError
            code, tc_ppm = pick([(code, temp_c, vref_v), ...], load_map(path))
            lines = program_sequence(code)"""


class _Parser(argparse.ArgumentParser):
    def error(self, message):                   # usage errors go out as one error: line too
        raise TrimError(f"usage: {message}")


def main(argv=None):
    p = _Parser(usage="%(prog)s [-h] READINGS.csv [--map MAP] [--program]",
                description=HELP_DESCRIPTION, epilog=HELP_EPILOG,
                formatter_class=argparse.RawDescriptionHelpFormatter)    # keep the layout
    p.add_argument("readings", help="READINGS.csv, header code,temp_c,vref_v")
    p.add_argument("--map", default=DEFAULT_MAP, help="trim map (default: trim/map.json)")
    p.add_argument("--program", action="store_true",
                   help="then print the bus sequence that programs the code into the OTP")
    try:
        args = p.parse_args(argv)
        code, tc = pick(read_readings(args.readings), load_map(args.map))
        lines = program_sequence(code) if args.program else []
    except TrimError as e:
        print(f"error: {e}")
        return 2
    print(f"code = {code}")
    print(f"tc_ppm = {tc:.3f}")
    for line in lines:
        print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main())
