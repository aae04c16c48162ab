# ----------------------------------------------------------------------------------------------
# gostrim_model.py   model equations and fits, as in gostrim.va
# ----------------------------------------------------------------------------------------------
# "Sub-1 V, 4 nA CMOS Voltage References with Digitally-Trimmable Temperature Coefficient",
# sections II-III. Same names and equations as model/gostrim.va; a change goes into both.
# Power-down (pd high): vref at vss, the supply at the fitted leakage IPD.
import numpy as np

KB, QE = 1.380649e-23, 1.602176634e-19
TR = 300.0                                   # K
LOAD_PARAMS = ("VT0", "KVT", "KCV", "NS", "NT", "ISQ", "XISQ")
CIL_PARAMS = ("ICIL", "XCIL", "KCIL", "LCIL", "KIDD")
PD_PARAMS = ("IPD",)
DECLARED = {"TR": TR, "VDDR": 1.8, "AGAIN": 2.0, "N0": 38.0, "SU": 0.25}
VSW = 0.02                                   # V, byp and pd decision width (gostrim.va)
RPD = 1e6                                    # Ohm, vref to vss with pd high (gostrim.va)


def F(i):
    """F(iF) = sqrt(1+iF) - 2 + ln(sqrt(1+iF) - 1), eq. (3)."""
    s = np.sqrt(1.0 + i)
    return s - 2.0 + np.log(s - 1.0)


def load_vref(p, t_c, i_load, n_units):
    """VREF of a string of n_units under i_load: VT + n*UT*F(iF), eqs. (2), (4), (7)."""
    T = np.asarray(t_c, float) + 273.15
    x = T / TR
    ut = KB * T / QE
    vt = p["VT0"] + p["KVT"] * x + p["KCV"] * (x - 1) ** 2
    n = p["NS"] + p["NT"] * (x - 1)
    isq = p["ISQ"] * x ** p["XISQ"]
    iff = i_load / (p["SU"] / n_units * isq)
    return vt + n * ut * F(iff)


def cil_current(p, t_c, vdd):
    """ICIL = ICIL_R * x^XCIL * exp(KCIL*(x-1)^2 + LCIL*(vdd-VDDR))."""
    x = (np.asarray(t_c, float) + 273.15) / TR
    return p["ICIL"] * x ** p["XCIL"] * np.exp(p["KCIL"] * (x - 1) ** 2 + p["LCIL"] * (vdd - p["VDDR"]))


def pd_on(vpd, vdd):
    """on = (1 - tanh((V(pd) - vdd/2)/VSW))/2: 1 where pd is low, 0 where it is high."""
    return 0.5 * (1 - np.tanh((np.asarray(vpd, float) - vdd / 2) / VSW))


def load_rout(p, t_c, i_load, n_units):
    """The diode load's resistance n*UT*iF*dF/diF / I, as vref's Norton source in gostrim.va."""
    T = np.asarray(t_c, float) + 273.15
    x = T / TR
    ut = KB * T / QE
    n = p["NS"] + p["NT"] * (x - 1)
    iff = i_load / (p["SU"] / n_units * p["ISQ"] * x ** p["XISQ"])
    sq = np.sqrt(1 + iff)
    return n * ut * iff * (1 / (2 * sq) + 1 / (2 * sq * (sq - 1))) / i_load


def vref_model(p, code, t_c, vdd, vpd=0.0):
    """The macro: load of N0 + code units at AGAIN * ICIL; power-down: vref to vss through RPD."""
    iload = p["AGAIN"] * cil_current(p, t_c, vdd)
    n_units = p["N0"] + np.asarray(code, float)
    vm = load_vref(p, t_c, iload, n_units)
    # DC of I(vref) = on*(V - vm)/rout + (1 - on)*V/RPD = 0
    on = pd_on(vpd, vdd)
    g = 1 / load_rout(p, t_c, iload, n_units)
    return on * vm * g / (on * g + (1 - on) / RPD)


def idd_model(p, t_c, vdd, vpd=0.0):
    """Supply current: (KIDD + AGAIN) * ICIL when on, IPD in power-down."""
    on = pd_on(vpd, vdd)
    return on * (p["KIDD"] + p["AGAIN"]) * cil_current(p, t_c, vdd) + (1 - on) * p["IPD"]


#---- fits ----------------------------------------------------------------------------------------
def fit_load(rows, declared=DECLARED, iters=60):
    """Levenberg-Marquardt on rows (code, temp_c, i_load, vref); returns (params, max |err| V)."""
    code, t, i, v = (rows[:, k] for k in range(4))
    n_units = declared["N0"] + code
    p0 = {"VT0": 0.75, "KVT": -0.09, "KCV": 0.0, "NS": 1.5, "NT": 0.0, "ISQ": 3e-7, "XISQ": 0.5}
    # ISQ on a log scale keeps the steps even
    x = np.array([p0[k] if k != "ISQ" else np.log(p0[k]) for k in LOAD_PARAMS])

    def resid(x):
        p = dict(declared, **dict(zip(LOAD_PARAMS, x)))
        p["ISQ"] = np.exp(x[LOAD_PARAMS.index("ISQ")])
        return load_vref(p, t, i, n_units) - v

    lam = 1e-3
    r = resid(x)
    for _ in range(iters):
        J = np.empty((len(r), len(x)))
        for k in range(len(x)):
            dx = 1e-6 * max(1.0, abs(x[k]))
            xk = x.copy()
            xk[k] += dx
            J[:, k] = (resid(xk) - r) / dx
        A = J.T @ J
        g = J.T @ r
        while True:
            step = np.linalg.solve(A + lam * np.diag(np.diag(A)), -g)
            rn = resid(x + step)
            if rn @ rn < r @ r:
                x, r, lam = x + step, rn, lam / 3
                break
            lam *= 4
            if lam > 1e12:
                break
        if lam > 1e12 or np.max(np.abs(step)) < 1e-12:
            break
    p = dict(zip(LOAD_PARAMS, x))
    p["ISQ"] = float(np.exp(p["ISQ"]))
    return {k: float(v) for k, v in p.items()}, float(np.max(np.abs(r)))


def fit_cil(rows, declared=DECLARED):
    """Linear least squares of ln ICIL on [1, ln x, (x-1)^2, vdd-VDDR]; KIDD = mean idd/ICIL."""
    vdd, t, icil, idd = (rows[:, k] for k in range(4))
    x = (t + 273.15) / declared["TR"]
    A = np.column_stack([np.ones_like(x), np.log(x), (x - 1) ** 2, vdd - declared["VDDR"]])
    c, *_ = np.linalg.lstsq(A, np.log(icil), rcond=None)
    p = {"ICIL": float(np.exp(c[0])), "XCIL": float(c[1]), "KCIL": float(c[2]),
         "LCIL": float(c[3]), "KIDD": float(np.mean(idd / icil))}
    err = np.max(np.abs(cil_current(dict(declared, **p), t, vdd) / icil - 1))
    return p, float(err)
