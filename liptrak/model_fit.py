# -----------------------------------------------------------------------------
# model_fit.py: parameters of the Verilog-A model from block runs
# -----------------------------------------------------------------------------

import math

import numpy as np
import scipy.optimize

BOLTZMANN_Q = 8.617333262e-5    # k/q in V/K


class FitError(Exception):
    pass


def thermal_voltage(temp_c):
    return BOLTZMANN_Q * (temp_c + 273.15)


# -----------------------------------------------------------------------------
# Amplifier: small-signal node equations of X2, Z and GATE
# -----------------------------------------------------------------------------

# The core is fitted to the runs that drive FB, in log space, with gm1 at each
# common mode. The supply paths are then fitted to the runs that drive VIN.
CORE = ("g1", "c1", "rz", "gm2", "g2", "cg")
CORE_START = {"gm1": 1.5e-5, "g1": 1e-9, "c1": 2e-13, "rz": 6e5, "gm2": 1e-4,
              "g2": 1e-7, "cg": 1e-12}
CORE_SPAN = 1e4
SPLITS = ("a1", "ac1", "a2", "acg")      # shares of g1, c1, g2 and cg that go to VIN
INJECTIONS = {"gvx": 1e-9, "gmx": 1e-6, "gmk": 1e-4}
SUPPLY_STARTS = 24
FIT_MAX_HZ = 2e6
BIAS_CONDUCTANCE = 1e-6                 # scale of the bias-line node


def amp_response(p, run, cc, cgs, cgd):
    """X2 and GATE for a run's pin voltages (complex arrays over run["freq"]).
    bn is the NMOS bias line, which injects into X2 and pulls on GATE
    through the sink; cgs and cgd are the pass device's."""
    s = 2j * np.pi * np.asarray(run["freq"], dtype=float)
    n = len(s)
    y1v = p["g1"] * p["a1"] + s * p["c1"] * p["ac1"]
    y1s = p["g1"] * (1 - p["a1"]) + s * p["c1"] * (1 - p["ac1"])
    yz = np.full(n, 1 / p["rz"], dtype=complex)
    yc = s * cc
    vin, bn = run["vin"], run["bn"]
    matrix = np.zeros((n, 3, 3), dtype=complex)
    rhs = np.zeros((n, 3), dtype=complex)

    # X2
    matrix[:, 0, 0] = y1v + y1s + yz
    matrix[:, 0, 1] = -yz
    rhs[:, 0] = (y1v * vin + p["gm1"] * (run["ref"] - run["fb"])
                 + p["gvx"] * vin + p["gmx"] * bn)

    # Z
    matrix[:, 1, 0] = -yz
    matrix[:, 1, 1] = yz + yc
    matrix[:, 1, 2] = -yc

    # GATE
    matrix[:, 2, 0] = p["gm2"]
    matrix[:, 2, 1] = -yc
    matrix[:, 2, 2] = p["g2"] + s * (p["cg"] + cgs + cgd + cc)
    rhs[:, 2] = ((p["gm2"] + p["g2"] * p["a2"] + s * (p["cg"] * p["acg"] + cgs)) * vin
                 + s * cgd * run["drain"] - p["gmk"] * bn)

    nodes = np.linalg.solve(matrix, rhs[..., None])[..., 0]
    return nodes[:, 0], nodes[:, 2]


def _log_ratio(model, measured):
    ratio = np.asarray(model) / np.asarray(measured)
    return np.concatenate([np.log(np.abs(ratio)), np.angle(ratio)])


def _misfit(p, run, cc, cgs, cgd):
    """The FB runs compare X2 and GATE; the supply runs compare VIN - node,
    which is what sets the rejection."""
    x2, gate = amp_response(p, run, cc, cgs, cgd)
    if run["excitation"] == "vin":
        return np.concatenate([_log_ratio(run["vin"] - x2, run["vin"] - run["x2"]),
                               _log_ratio(run["vin"] - gate, run["vin"] - run["gate"])])
    return np.concatenate([_log_ratio(x2, run["x2"]), _log_ratio(gate, run["gate"])])


def _band(run, top_hz):
    keep = np.asarray(run["freq"]) <= top_hz
    return {key: (value[keep] if isinstance(value, np.ndarray) else value)
            for key, value in run.items()}


def check_runs(runs_by_cm):
    if not runs_by_cm or any(len(runs) != 2 for runs in runs_by_cm):
        raise FitError("each common mode needs one FB run and one supply run")
    for runs in runs_by_cm:
        if sorted(run["excitation"] for run in runs) != ["fb", "vin"]:
            raise FitError("each common mode needs one FB run and one supply run")
        for run in runs:
            for key in ("freq", "fb", "ref", "vin", "drain", "x2", "gate", "bn"):
                values = np.asarray(run[key])
                if values.shape != np.asarray(run["freq"]).shape or len(values) < 10:
                    raise FitError(f"run column {key} is short or differs from freq")
                if not np.all(np.isfinite(values)):
                    raise FitError(f"run column {key} holds nan or inf")


def fit_amp(runs_by_cm, cc, cgs, cgd, supply_cms=None, top_hz=FIT_MAX_HZ):
    """Core, gm1 at each common mode, and the supply paths over the common
    modes listed in supply_cms (default all). Returns the parameters, gm1
    list, the two rms misfits and any core parameter that ended on a bound."""
    check_runs(runs_by_cm)
    runs_by_cm = [[_band(run, top_hz) for run in runs] for runs in runs_by_cm]
    fb_runs = [next(run for run in runs if run["excitation"] == "fb") for runs in runs_by_cm]
    vin_runs = [next(run for run in runs if run["excitation"] == "vin") for runs in runs_by_cm]
    count = len(runs_by_cm)
    neutral = {name: 0.5 for name in SPLITS} | {name: 0.0 for name in INJECTIONS}

    # core
    start = np.log([CORE_START["gm1"]] * count + [CORE_START[name] for name in CORE])
    span = math.log(CORE_SPAN)

    def core_of(x):
        values = np.exp(x)
        return dict(zip(CORE, values[count:])) | neutral, values[:count]

    def core_residuals(x):
        p, gm1 = core_of(x)
        return np.concatenate([_misfit(p | {"gm1": gm1[index]}, run, cc, cgs, cgd)
                               for index, run in enumerate(fb_runs)])

    result = scipy.optimize.least_squares(core_residuals, start,
                                          bounds=(start - span, start + span), max_nfev=8000)
    if not result.success:
        raise FitError(f"amplifier core fit did not converge: {result.message}")
    core, gm1 = core_of(result.x)
    core_rms = float(np.sqrt(np.mean(result.fun ** 2)))
    names = ["gm1"] * count + list(CORE)
    at_bound = [name for name, value, low, high in zip(names, result.x, start - span, start + span)
                if (high - value < 1e-3) or (value - low < 1e-3 and name != "cg")]

    # supply paths, from several fixed starts because the splits fold
    def supply_of(x):
        shares = 1 / (1 + np.exp(-np.clip(x[:len(SPLITS)], -50, 50)))
        injections = x[len(SPLITS):] * np.array(list(INJECTIONS.values()))
        return core | dict(zip(SPLITS, shares)) | dict(zip(INJECTIONS, injections))

    def supply_residuals(x):
        p = supply_of(x)
        return np.concatenate([_misfit(p | {"gm1": gm1[index]}, vin_runs[index], cc, cgs, cgd)
                               for index in supply_cms])

    if supply_cms is None:
        supply_cms = range(count)
    if not supply_cms or not all(0 <= index < count for index in supply_cms):
        raise FitError("supply fit needs at least one listed common mode")
    generator = np.random.default_rng(1)
    best = None
    for _ in range(SUPPLY_STARTS):
        guess = generator.normal(0.0, 2.0, len(SPLITS) + len(INJECTIONS))
        trial = scipy.optimize.least_squares(supply_residuals, guess, max_nfev=3000)
        cost = float(np.sqrt(np.mean(trial.fun ** 2)))
        if best is None or cost < best[0]:
            best = (cost, trial.x)
    params = supply_of(best[1])
    return params, list(gm1), core_rms, best[0], at_bound


def fit_bias_line(freq, vin, bn, top_hz=FIT_MAX_HZ):
    """The NMOS bias line's response to VIN as the model's node BN:
    bn/vin = (-k*G + s*Cv) / (G + s*(Cb + Cv)) with G = BIAS_CONDUCTANCE."""
    freq = np.asarray(freq, dtype=float)
    keep = freq <= top_hz
    freq, ratio = freq[keep], (np.asarray(bn) / np.asarray(vin))[keep]
    if len(freq) < 10 or not np.all(np.isfinite(ratio)):
        raise FitError("bias-line response short or not finite")
    s = 2j * np.pi * freq
    conductance = BIAS_CONDUCTANCE

    def model(x):
        k, cv, cb = x[0], math.exp(x[1]), math.exp(x[2])
        return (-k * conductance + s * cv) / (conductance + s * (cb + cv))

    def residuals(x):
        return _log_ratio(model(x), ratio)

    k0 = -float(ratio[0].real)
    start = np.array([k0, math.log(1e-13), math.log(1e-12)])
    result = scipy.optimize.least_squares(residuals, start, max_nfev=4000)
    if not result.success:
        raise FitError(f"bias-line fit did not converge: {result.message}")
    rms = float(np.sqrt(np.mean(result.fun ** 2)))
    return {"kbn": float(result.x[0]), "cbv": math.exp(result.x[1]),
            "cbn": math.exp(result.x[2])}, rms


def amp_card(params):
    """The fitted amplifier in the model's own parameter names."""
    return {"g1v": params["g1"] * params["a1"], "g1s": params["g1"] * (1 - params["a1"]),
            "c1v": params["c1"] * params["ac1"], "c1s": params["c1"] * (1 - params["ac1"]),
            "rz": params["rz"], "gm2": params["gm2"],
            "g2v": params["g2"] * params["a2"], "g2s": params["g2"] * (1 - params["a2"]),
            "cgv": params["cg"] * params["acg"], "cgg": params["cg"] * (1 - params["acg"]),
            "gvx": params["gvx"], "gmx": params["gmx"], "gmk": params["gmk"]}


# -----------------------------------------------------------------------------
# Input pairs: tail share over the common mode
# -----------------------------------------------------------------------------

def pair_gm(cms, gm1, share_n):
    """Each pair's gm with the whole tail, by least squares over
    gm1 = gmn*s + gmp*(1 - s)."""
    s = np.asarray(share_n, dtype=float)
    design = np.column_stack([s, 1 - s])
    (gmn, gmp), *_ = np.linalg.lstsq(design, np.asarray(gm1, dtype=float), rcond=None)
    if not (gmn > 0 and gmp > 0):
        raise FitError(f"pair gm not positive: gmn {gmn:.3g} S, gmp {gmp:.3g} S")
    return float(gmn), float(gmp)


def share_n(cm, vsw, vwidth):
    return 0.5 * (1 + np.tanh((np.asarray(cm, dtype=float) - vsw) / (2 * vwidth)))


# -----------------------------------------------------------------------------
# Pass device
# -----------------------------------------------------------------------------

CLM_WIDTH_V = 0.05     # smooths the drain term through Vsd = 0


def pass_current(vsg, vsd, ispec, vtp, slope, drain_slope, kclm, vclm, temp_c):
    """The model's pass-device law, as in the Verilog-A source: EKV forward
    and reverse currents, the reverse with its own drain slope so that the
    knee falls where the device's does, times (1 + Vsd/vclm)^kclm for the
    drain's pull in saturation."""
    ut = thermal_voltage(temp_c)
    vsg = np.asarray(vsg, dtype=float)
    vsd = np.asarray(vsd, dtype=float)
    forward = np.logaddexp(0, (vsg - vtp) / (2 * slope * ut)) ** 2
    reverse = np.logaddexp(0, (vsg - vtp - drain_slope * vsd) / (2 * slope * ut)) ** 2
    drain = CLM_WIDTH_V * np.logaddexp(0, vsd / CLM_WIDTH_V)
    return ispec * (forward - reverse) * (1 + drain / vclm) ** kclm


def _sweep(x, y, name, count=5):
    x, y = np.asarray(x, dtype=float), np.asarray(y, dtype=float)
    if x.shape != y.shape or len(x) < count:
        raise FitError(f"{name} too short or ragged")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise FitError(f"{name} holds nan or inf")
    return x, y


def fit_pass(vsg, current, vsd, drain_vsd, drain_current, drain_vsg, temp_c,
             low=1e-5, high=4e-2, knee_from=0.04):
    """ispec, vtp and slope from Id(Vsg) at one Vsd in saturation, then the
    drain slope and the saturation pull from Id(Vsd) at one gate voltage,
    fitted to both the current and its slope."""
    vsg, current = _sweep(vsg, current, "pass sweep")
    drain_vsd, drain_current = _sweep(drain_vsd, drain_current, "pass drain sweep")
    keep = (current > low) & (current < high)
    if keep.sum() < 5:
        raise FitError(f"fewer than 5 sweep points between {low:g} A and {high:g} A")
    vsg, current = vsg[keep], current[keep]

    # gate sweep, far into saturation
    def gate_residuals(x):
        model = pass_current(vsg, vsd, math.exp(x[0]), x[1], x[2], x[2], 0.0, 1.0, temp_c)
        return np.log(model / current)

    start = np.array([math.log(1e-3), float(np.interp(1e-4, current, vsg)), 1.5])
    result = scipy.optimize.least_squares(gate_residuals, start,
                                          bounds=([math.log(1e-9), 0.0, 1.0],
                                                  [math.log(10.0), 3.0, 5.0]))
    if not result.success:
        raise FitError(f"pass gate fit did not converge: {result.message}")
    ispec, vtp, slope = math.exp(result.x[0]), float(result.x[1]), float(result.x[2])

    # drain sweep, through the knee
    order = np.argsort(drain_vsd)
    drain_vsd, drain_current = drain_vsd[order], drain_current[order]
    above = drain_vsd > knee_from
    if above.sum() < 10 or np.any(drain_current[above] <= 0):
        raise FitError("pass drain sweep has too few positive points above the knee")
    measured_gds = np.gradient(drain_current, drain_vsd)[above]
    if np.any(measured_gds <= 0):
        raise FitError("pass drain sweep is not monotonic")

    def drain_residuals(x):
        model = pass_current(drain_vsg, drain_vsd, ispec * x[3], vtp, slope, x[0], x[1], x[2],
                             temp_c)
        gds = np.gradient(model, drain_vsd)[above]
        return np.concatenate([np.log(model[above] / drain_current[above]),
                               np.log(np.maximum(gds, 1e-30) / measured_gds)])

    result = scipy.optimize.least_squares(drain_residuals, [slope, 0.4, 0.7, 1.0],
                                          bounds=([0.2, 0.0, 0.01, 0.1], [5.0, 3.0, 10.0, 10.0]))
    if not result.success:
        raise FitError(f"pass drain fit did not converge: {result.message}")
    drain_slope, kclm, vclm, scale = (float(value) for value in result.x)
    return {"ispec": ispec * scale, "vtp": vtp, "np": slope, "nd": drain_slope,
            "kclm": kclm, "vclm": vclm}


def _law(params, temp_c):
    return (params["ispec"], params["vtp"], params["np"], params["nd"], params["kclm"],
            params["vclm"], temp_c)


def pass_gm(params, vsg, vsd, temp_c, step=1e-4):
    vsg = np.asarray(vsg, dtype=float)
    return (pass_current(vsg + step, vsd, *_law(params, temp_c))
            - pass_current(vsg - step, vsd, *_law(params, temp_c))) / (2 * step)


def pass_gds(params, vsg, vsd, temp_c, step=1e-4):
    vsd = np.asarray(vsd, dtype=float)
    return (pass_current(vsg, vsd + step, *_law(params, temp_c))
            - pass_current(vsg, vsd - step, *_law(params, temp_c))) / (2 * step)


# -----------------------------------------------------------------------------
# Model card
# -----------------------------------------------------------------------------

CARD_ORDER = ("gmn", "gmp", "vsw", "vwidth", "nslope", "vosn", "vosp", "lsb",
              "vin0", "g1v", "g1s", "c1v", "c1s", "rz", "cc", "vsg2", "i2", "gm2",
              "g2v", "g2s", "cgv", "cgg", "vsgp0", "gvx", "gmx", "gmk",
              "gbn", "kbn", "cbv", "cbn",
              "ispec", "vtp", "np", "nd", "kclm", "vclm", "cgs", "cgd", "rstrap", "cout", "esr")


def card(name, params, comment=""):
    missing = [key for key in CARD_ORDER if key not in params]
    if missing:
        raise FitError(f"model card lacks {', '.join(missing)}")
    lines = [f"* {comment}"] if comment else []
    lines.append(f".model {name} liptrak (")
    for key in CARD_ORDER:
        value = float(params[key])
        if not math.isfinite(value):
            raise FitError(f"model parameter {key} is not a number")
        lines.append(f"+ {key:<7} = {value:.6g}")
    lines.append("+ )")
    return "\n".join(lines) + "\n"
