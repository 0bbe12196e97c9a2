import math
from dataclasses import dataclass, fields, replace

from phologq import coderule
from phologq.coderule import F_PRI, Q_TRIP, code_of_time
from phologq.nk_table import BETA, TOTAL_PERIODS

# EQUATIONS
#
#   t_trip = (Q_trip + Q_inj + q_n) / (I - I_leak) + t_d + t_lag
#   Q_trip = Cf (Vref - Vc - V_os)
#   t_lag  = tau = (1 + Cp/Cf) / omega_u + t_x           small slope s
#   t_lag  = tau * atanh(x) / x,   x = s / SR,           large signal
#   I_leak = I_sw - Vc / R_pd
#   D      = code_of_time(t_start + t_trip, 1 / F_pri)
#
# Signs are those the transistors see. I pulls charge out of pd, so out ramps up at
# (I - I_leak)/Cf. V_os = V_os,ota - V_os,cmp. Q_inj is the charge the opening switch leaves for the
# photocurrent to remove (negative when out jumps up). I_leak opposes the photocurrent, and the
# photodiode's shunt current Vc/R_pd adds to it. t_d(s) = t_d (s_d/s)^p runs from out = Vref +
# V_os,cmp to hold, with its own exponent above s_d.
#
# t_x is the integrator's lag that the open-loop figures leave out, measured on a 40 nA ramp. A
# ramp's lag is set by the first stage's gm/Cc, while omega_u is where the open-loop gain crosses
# unity, lifted above gm/Cc by the left-half-plane zero of Rz and Cc. And Cp is measured with vc
# moving, where the input pair's gate-source capacitance rides on the tail, while the photocurrent
# drives pd against a fixed vc and loads that capacitance too.
#
# On a steep ramp the input pair must steer Cc s of its tail into the Miller capacitor. A pair in
# weak inversion gives I_out = I_tail tanh(v_id / 2 n U_T), so with w = (gm/Cc) v_id
#   d(out)/dt = SR tanh(w / SR),   tau dw/dt = (I - I_leak)/Cf - d(out)/dt
# with SR = I_tail / Cc for the pair alone. A settled ramp lags by w/s = tau atanh(s/SR) / (s/SR).
# Where the trip comes before the lag has settled, or s >= SR and out slews, the trip time comes from
# the two equations, stepped. tau and SR are fitted in turn to the ramp times of the block runs at
# 40 nA and 340 nA. The fitted SR lies under I_tail / Cc, because out's second stage must also turn
# M5 off and charge CL on a steep ramp.
#
# q_n (rms) is reset kT/C on pd, kT (Cf + Cp), with the integrating noise at the comparator input
# times Cf. Only the records use it; the code itself takes q_n = 0. The lookup table's rounding is
# the code rule.

K_B = 1.380649e-23            # J/K
SPAN_FACTOR = 8.5             # F_pri of the short exposure over the base F_pri
R_PD = 10e12                  # Ohm, the bench photodiode's shunt


@dataclass(frozen=True)
class Params:
    cf: float                 # F, feedback capacitance (as the integrator sees it)
    cp: float                 # F, summing-node capacitance to ground (photodiode, OTA input, switch)
    vc: float                 # V, reset level from the dac
    vref: float               # V, trip level from the dac at the trim code
    v_os: float = 0.0         # V, V_os,ota - V_os,cmp
    q_inj: float = 0.0        # C, charge the opening switch leaves to be removed
    i_sw: float = 0.0         # A, switch leakage into pd
    r_pd: float = math.inf    # Ohm, photodiode shunt from pd to ground
    omega_u: float = math.inf  # rad/s, the OTA's unity-gain frequency
    t_x: float = 0.0          # s, the integrator's lag beyond (1 + Cp/Cf)/omega_u
    t_d: float = 0.0          # s, comparator delay to hold at slope s_d
    s_d: float = 0.4e6        # V/s, the slope at which t_d was measured
    p_d: float = 0.0          # exponent of t_d(s) = t_d (s_d/s)^p_d, for s <= s_d
    p_d_fast: float = None    # the exponent above s_d (None: p_d)
    sr: float = math.inf      # V/s, the integrator's slew rate (large-signal lag)
    t_start: float = 0.0      # s, clock edge to reset release
    q_n: float = 0.0          # C rms, noise charge (records only)
    temp: float = 27.0        # C

    def __post_init__(self):
        for f in fields(self):
            v = getattr(self, f.name)
            if v is None and f.name == "p_d_fast":
                continue
            if isinstance(v, bool) or not isinstance(v, (int, float)) or math.isnan(v):
                raise ValueError(f"model parameter {f.name} is not a number: {v!r}")
        for name in ("cf", "r_pd", "omega_u", "s_d", "sr"):
            if not getattr(self, name) > 0:
                raise ValueError(f"model parameter {name} must be positive: {getattr(self, name)!r}")
        for name in ("cp", "t_d", "t_start", "q_n"):
            if getattr(self, name) < 0:
                raise ValueError(f"model parameter {name} must not be negative: {getattr(self, name)!r}")
        if tau(self) < 0:
            raise ValueError(f"the integrator's lag must not be negative: t_x {self.t_x!r} s")
        if not self.vref - self.vc - self.v_os > 0:
            raise ValueError(f"no trip charge: Vref {self.vref} V, Vc {self.vc} V, V_os {self.v_os} V")


def ideal(cf=100e-15, vc=0.300, vref=0.700):
    """Zero non-idealities: Q_trip = Cf (Vref - Vc), 40 fC by default."""
    return Params(cf=cf, cp=0.0, vc=vc, vref=vref)


# TRIP TIME AND CODE

def q_trip(p):
    """Q_trip = Cf (Vref - Vc - V_os)."""
    return p.cf * (p.vref - p.vc - p.v_os)


def i_leak(p):
    """I_leak = I_sw - Vc / R_pd: current into pd that opposes the photocurrent."""
    return p.i_sw - p.vc / p.r_pd


def tau(p):
    """The integrator's lag on a slow ramp: (1 + Cp/Cf) / omega_u + t_x."""
    return (1.0 + p.cp / p.cf) / p.omega_u + p.t_x


def t_lag(p, s=0.0):
    """The integrator's lag behind a ramp of slope s: tau times atanh(x) / x, x = s / SR; infinite at
    s >= SR."""
    x = s / p.sr
    if x <= 0:
        return tau(p)
    if x >= 1:
        return math.inf
    return tau(p) * math.atanh(x) / x


def sr_from_ramp(t_meas, u_trip, s, p):
    """The SR at which out rises by u_trip on slope s in the measured time t_meas (inf when the
    linear lag already accounts for it), by bisection in log SR."""
    if ramp_time(u_trip, s, replace(p, sr=math.inf)) >= t_meas:
        return math.inf
    lo, hi = 0.05 * s, 1000.0 * s
    if ramp_time(u_trip, s, replace(p, sr=lo)) < t_meas:
        raise ValueError(f"a ramp time of {t_meas:.4g} s needs a slew rate under {lo:.4g} V/s")
    for _ in range(100):
        mid = math.sqrt(lo * hi)
        if ramp_time(u_trip, s, replace(p, sr=mid)) > t_meas:
            lo = mid
        else:
            hi = mid
    return math.sqrt(lo * hi)


def t_x_from_ramp(t_meas, u_trip, s, p):
    """The t_x at which out rises by u_trip on slope s in the measured time t_meas, by bisection in
    tau from 0 to t_meas."""
    open_loop = tau(replace(p, t_x=0.0))

    def time_at(lag):
        return ramp_time(u_trip, s, replace(p, t_x=lag - open_loop))

    if time_at(0.0) > t_meas:
        raise ValueError(f"out rose by {u_trip:.4g} V in {t_meas:.4g} s, sooner than its slope allows")
    lo, hi = 0.0, t_meas
    for _ in range(100):
        mid = 0.5 * (lo + hi)
        if time_at(mid) > t_meas:
            hi = mid
        else:
            lo = mid
    return 0.5 * (lo + hi) - open_loop


def slope(i, p):
    """Slope of out, (I - I_leak) / Cf, V/s."""
    return (i - i_leak(p)) / p.cf


def t_delay(i, p):
    """t_d on the ramp of current I: t_d (s_d / s)^p_d."""
    if p.t_d == 0:
        return 0.0
    s = slope(i, p)
    exponent = p.p_d if s <= p.s_d or p.p_d_fast is None else p.p_d_fast
    return p.t_d * (p.s_d / s) ** exponent


def t_trip(i, p, q_n=0.0):
    """t_trip = (Q_trip + Q_inj + q_n)/(I - I_leak) + t_d + t_lag, from reset release; inf if the
    current never reaches the trip charge."""
    i_net = i - i_leak(p)
    if i_net <= 0:
        return math.inf
    q = max(q_trip(p) + p.q_inj + q_n, 0.0)
    return ramp_time(q / p.cf, i_net / p.cf, p) + t_delay(i, p)


def ramp_time(u_trip, s, p):
    """Time from release for out to rise by u_trip on a photocurrent slope s: Q/I + t_lag(s) once
    the lag has settled (50 time constants), else the integrator's two equations, stepped."""
    lag = tau(p)
    x = s / p.sr
    if lag == 0:
        return u_trip / min(s, p.sr)
    if x < 0.5 and u_trip / s > 50 * lag / (1 - x * x):
        return u_trip / s + t_lag(p, s)
    dt = lag / 40
    t = u = w = 0.0

    def rates(w):
        du = w if math.isinf(p.sr) else p.sr * math.tanh(w / p.sr)
        return du, (s - du) / lag

    while True:
        du1, dw1 = rates(w)
        du2, dw2 = rates(w + 0.5 * dt * dw1)
        du3, dw3 = rates(w + 0.5 * dt * dw2)
        du4, dw4 = rates(w + dt * dw3)
        du = dt * (du1 + 2 * du2 + 2 * du3 + du4) / 6
        if u + du >= u_trip:
            return t + dt * (u_trip - u) / du
        t, u = t + dt, u + du
        w += dt * (dw1 + 2 * dw2 + 2 * dw3 + dw4) / 6
        if t > 1.0:
            raise ValueError("the integrator does not reach the trip within 1 s")


def exposure(f_pri=F_PRI):
    """Length of the exposure, T_max: TOTAL_PERIODS primary periods."""
    return TOTAL_PERIODS / f_pri


def code(i, p, f_pri=F_PRI, q_n=0.0):
    """The code D read for photocurrent I: the code rule at the trip time. Dark reads 0."""
    t = p.t_start + t_trip(i, p, q_n)
    if not math.isfinite(t) or t >= exposure(f_pri):
        return 0
    return code_of_time(t, 1.0 / f_pri)


def code_spread(i, p, f_pri=F_PRI, sigmas=1.0):
    """Codes at q_n = -sigmas q_n, 0, +sigmas q_n: the noise charge's reach into the code."""
    return tuple(code(i, p, f_pri, s * sigmas * p.q_n) for s in (-1, 0, 1))


def ideal_code(i):
    """D = beta ln(I / I_min)."""
    return coderule.ideal_code(i)


def response(p, currents=None, f_pri=F_PRI, points=121):
    """[(I, ideal code, model code)] over 3.4 pA ... 40 nA, log-spaced (or the given currents). At
    f_pri other than F_PRI the ideal code is beta ln(I / I_min) - beta ln(f_pri / F_PRI): a faster
    clock reads the same trip time as a lower code."""
    if currents is None:
        lo, hi = coderule.I_MIN, 40e-9
        currents = [lo * (hi / lo) ** (n / (points - 1)) for n in range(points)]
    shift = BETA * math.log(f_pri / F_PRI)
    return [(i, ideal_code(i) - shift, code(i, p, f_pri)) for i in currents]


def _solve_current(p, t_target, lo=1e-14, hi=1e-5):
    """The current whose trip time (from the clock edge) is t_target, by bisection in log I;
    t_trip falls as I rises."""
    def t_of(i):
        return p.t_start + t_trip(i, p)
    if not (t_of(hi) < t_target < t_of(lo)):
        raise ValueError(f"no current between {lo} and {hi} A trips at {t_target} s")
    for _ in range(200):
        mid = math.sqrt(lo * hi)
        if t_of(mid) > t_target:
            lo = mid
        else:
            hi = mid
        if hi / lo < 1 + 1e-12:
            break
    return math.sqrt(lo * hi)


def t_min(f_pri=F_PRI):
    """T_min = 1 / (F_pri (e^(1/beta) - 1)): the top of an exposure's range (1 us at 9.51 MHz)."""
    return 1.0 / (f_pri * (math.exp(1.0 / BETA) - 1.0))


def span(p, f_pri=F_PRI, factor=SPAN_FACTOR):
    """Two exposures, at F_pri and at factor x F_pri.

    The bottom is the current that trips at the end of the base exposure, T_max; the top is the
    current that trips at T_min of the short exposure. Where the integrator's lag keeps every trip
    later than T_min, i_hi is None and the top is the lowest current that reads the short exposure's
    highest code (i_fastest, code_short_max, t_fastest). Returns dict(i_lo, i_hi, span_db, ...).
    """
    f_short = factor * f_pri
    i_lo = _solve_current(p, exposure(f_pri))
    try:
        i_hi = _solve_current(p, t_min(f_short))
        top = i_hi
        extra = {}
    except ValueError:
        i_hi = None
        grid = [40e-9 * 10 ** (n / 200) for n in range(401)]         # 40 nA ... 4 uA
        codes = [code(i, p, f_short) for i in grid]
        top = grid[codes.index(max(codes))]
        extra = dict(i_fastest=top, code_short_max=max(codes), t_fastest=p.t_start + t_trip(top, p))
    return dict(i_lo=i_lo, i_hi=i_hi, span_db=20.0 * math.log10(top / i_lo),
                shift=BETA * math.log(factor),
                code_base_at_lo=code(i_lo * 1.001, p, f_pri),
                code_short_at_hi=code(top * 0.999, p, f_short), **extra)


def combined_code(i, p, f_pri=F_PRI, factor=SPAN_FACTOR):
    """The two exposures on one scale: the base exposure's code below full scale, else the short
    exposure's code plus beta ln factor."""
    base = code(i, p, f_pri)
    if base < coderule.FULL_SCALE:
        return float(base)
    return code(i, p, factor * f_pri) + BETA * math.log(factor)


SPAN_TOLERANCE = 2.0          # LSB, the accurate span's bound on the combined code's error
SPAN_REFERENCE = 4e-9         # A, the trim current, from which the accurate span is searched
SPAN_GRID = 200               # currents a decade in the search, before the ends are bisected


def accurate_span(p, tolerance=SPAN_TOLERANCE, f_pri=F_PRI, factor=SPAN_FACTOR):
    """The currents around SPAN_REFERENCE over which the combined code lies within +-tolerance LSB
    of beta ln(I / I_min) and the base exposure trips before T_max. Returns dict(i_bottom, i_top,
    span_db). Raises ValueError on a garbled tolerance or when the reference itself misses."""
    if isinstance(tolerance, bool) or not isinstance(tolerance, (int, float)) or not tolerance > 0:
        raise ValueError(f"span tolerance must be a positive number of LSB: {tolerance!r}")
    i_lo = _solve_current(p, exposure(f_pri))

    def error(i):
        return combined_code(i, p, f_pri, factor) - ideal_code(i)

    bottom, top = span_ends(error, i_lo, tolerance)
    return dict(i_bottom=bottom, i_top=top, span_db=20.0 * math.log10(top / bottom),
                tolerance=tolerance)


def span_ends(error, i_lo, tolerance, reference=SPAN_REFERENCE, lowest=1e-13, highest=1e-5):
    """The ends of the run of currents around reference where i >= i_lo and |error(i)| <= tolerance:
    stepped SPAN_GRID a decade outwards to the first miss, then bisected in log I."""
    def within(i):
        return i >= i_lo and abs(error(i)) <= tolerance

    if not within(reference):
        raise ValueError(f"the code at {reference:.3g} A lies {error(reference):+.2f} LSB from ideal, "
                         f"outside +-{tolerance:g}")
    step = 10 ** (1.0 / SPAN_GRID)
    ends = []
    for direction, limit in ((1.0 / step, lowest), (step, highest)):
        good = reference
        while True:
            trial = good * direction
            if (trial < limit) if direction < 1 else (trial > limit):
                raise ValueError(f"the code stays within +-{tolerance:g} LSB beyond {limit:.3g} A")
            if not within(trial):
                break
            good = trial
        bad = trial
        for _ in range(60):
            mid = math.sqrt(good * bad)
            if within(mid):
                good = mid
            else:
                bad = mid
        ends.append(good)
    return ends[0], ends[1]


# PARAMETERS FROM BLOCK RUNS

FIGURES = {
    "integ": ("k_noise_gain", "zt_1k", "fu_ota", "a0_ota_db", "vn_int_v", "out_op"),
    "release": ("vc_rel", "vref_rel", "out_rst", "out_rel", "out_rel2", "hold_max"),
    "comparator": ("vos_cmp", "draw_top", "draw_fast", "draw_slow", "vref_cmp"),
    "leak": ("i_vam", "hold_op"),
    "ramp": ("t_ramp_top", "hold_ramp"),
    "lag": ("t_ramp_lag", "hold_lag"),
}
S_FAST = 0.4e6        # V/s, 40 nA into 100 fF (the compdelay ramp)
S_SLOW = 0.04e6       # V/s, 4 nA into 100 fF (the agreement figure's ramp)
I_TOP = 340e-9        # A, the top of the span at 8.5 x F_pri
I_LAG = 40e-9         # A, the slow ramp that sets the integrator's lag
S_TOP = 3.4e6         # V/s, I_TOP into 100 fF
T_RELEASE = 0.6005e-6  # s, start's mid-fall in the release and ramp runs
F_ZT = 1e3            # Hz, the transimpedance's frequency (Cf from 1 / (2 pi f |Zt|))
T_LAUNCH = 1.5e-9     # s, start's fall at its pin after the clock edge (conversion deck)
FIT_ROUNDS = 20


def _bench_common(code, sfx=""):
    """Supply (node vdd+sfx) through 1 Ohm, the reference source, trim pins t0+sfx ... t4+sfx."""
    bits = [(code >> b) & 1 for b in range(5)]
    lines = ["* supply through 1 Ohm, reference 0.9 V (each user through its own 1 kOhm), trim pins",
             "* through 1 kOhm", f"Vsup{sfx} vsup{sfx} 0 {{vdd}}", f"Rsup{sfx} vsup{sfx} vdd{sfx} 1"]
    if not sfx:
        lines.append("Vrin vrin 0 {vrefin}")
    lines += [f"Rt{b}{sfx} t{b}{sfx} {'vdd' + sfx if v else '0'} 1k" for b, v in enumerate(bits)]
    return lines


def _levels(netlist):
    from phologq.conversion import levels
    return levels(netlist)


def _klu():
    from phologq.conversion import KLU
    return KLU


def _core_node(netlist, name):
    from phologq.conversion import core_node
    return core_node(netlist, name)


def deck_integ(header, netlist, code, root):
    """Integrating channel: k = 1 + Cp/Cf (out over pd with vc moving), Zt = out/I_pd at 1 kHz (Cf), the
    OTA's open-loop unity-gain frequency, and the integrating noise at the comparator input. A start
    pulse clears the latches, a bench switch leaves out 0.2 V above pd once the reset has opened, and
    a 1e15 H path stands for that DC point; it is open at every analysis frequency."""
    out = _core_node(netlist, "out")
    lines = [f"* model block run: integrating channel at trim code {code}", header.rstrip(),
             netlist.rstrip()] + _levels(netlist) + _klu() + _bench_common(code) + [
        "* start pulse: a bench capacitor charged to vdd decays through 1 kOhm, start falls at ~1 us",
        "Cks sk 0 1.5n", "Rks sk 0 1k noisy=0", "Rst sk st 1k",
        ".model swkick sw vt=0.1 vh=0.02 ron=1 roff=1e15",
        "* channel z: AC current out of pd (the photocurrent's small signal); its noise run too",
        "Rrz vrin rinz 1k", "Xz vdd 0 rinz pdz st t0 t1 t2 t3 t4 holdz channel", "Chz holdz 0 5f",
        "Cpdz pdz 0 50f", "Rpdz pdz 0 10T", "Iacz pdz 0 0 AC 1",
        f"Sbz xz.{out} nbz sk 0 swkick", f"Lbz xz.{out} nbz 1e15", "Vbz nbz pdz 0.2",
        "Rtcz xz.trip 0 1k",
        "* channel k: AC in series with its own reference, so vc moves and its DC point does not:",
        "* out/pd = 1 + Cp/Cf (each instance on its own supply: an AC excitation of one must not",
        "* reach another)"] + _bench_common(code, "k") + [
        "Vrink vrink 0 {vrefin} AC 1", "Rrk vrink rink 1k",
        "Xk vddk 0 rink pdk st t0k t1k t2k t3k t4k holdk channel", "Chk holdk 0 5f",
        "Cpdk pdk 0 50f", "Rpdk pdk 0 10T",
        f"Sbk xk.{out} nbk sk 0 swkick", f"Lbk xk.{out} nbk 1e15", "Vbk nbk pdk 0.2",
        "Rtck xk.trip 0 1k",
        "* the OTA from its own bias in unity feedback, out 0.2 V above inn (mid-ramp), a test",
        "* source in the loop: its open-loop gain is -v(outo)/v(inno), inn being a gate; load: Cf in",
        "* series with the summing node (~45 fF), the comparator's input and out's wire (~15 fF)",
        "Vsupo vsupo 0 {vdd}", "Rsupo vsupo vddo 1",
        "Xbo vddo 0 ibo ibco bias", "Xo vddo 0 ibo inpo inno outo ota",
        "Vinpo inpo 0 {vrefin/3}", "Vto outo inno DC 0.2 AC 1", "Clo outo 0 60f",
        ".ic v(sk)={vdd}",
        ".control",
        "optran 0 0 0 2n 6u 0",
        "op",
        "let latch = (v(holdz) lt 0.1) * (v(holdk) lt 0.1) * (v(outo) gt 0.4) * (v(outo) lt 0.6)",
        "if latch = 0",
        "  echo \"error: a latch is set, or the OTA is off its operating point\"",
        "  quit 1",
        "end",
        "let vcexp = v(vrink) / 3",
        "let kok = (abs(v(xk.vc) - vcexp) lt 0.1*vcexp) * (abs(v(pdk) - v(xk.vc)) lt 0.02)",
        f"let kok = kok * (v(xk.{out}) gt 0.3) * (v(xk.{out}) lt 0.7)",
        "if kok = 0",
        "  echo \"error: the k channel is off its operating point\"",
        "  quit 1",
        "end",
        f"let outop = v(xz.{out})",
        "echo \"out_op = $&outop\"",
        f"ac lin 1 {F_ZT:g} {F_ZT:g}",
        f"let zt = abs(v(xz.{out}))",
        "echo \"zt_1k = $&zt\"",
        "ac lin 1 1k 1k",
        f"let kk = abs(v(xk.{out}) / v(pdk))",
        "echo \"k_noise_gain = $&kk\"",
        "ac dec 20 10 1g",
        "let gol = vdb(outo) - vdb(inno)",
        "meas ac fu when gol=0 fall=1",
        "meas ac a0 find gol at=10",
        "echo \"fu_ota = $&fu\"",
        "echo \"a0_ota_db = $&a0\"",
        "* KLU prints no .noise result: back to the default solver",
        "option sparse",
        f"noise v(xz.{out}, xz.vref) Vrink dec 10 13.5 10g",
        "let vn = onoise_total",
        "echo \"vn_int_v = $&vn\"",
        ".endc", ".end"]
    return "\n".join(lines) + "\n"


def deck_release(header, netlist, code, root):
    """The channel in reset, then released with no photocurrent (the 50 fF, 10 TOhm photodiode only):
    out's reset level, the level after release (charge injection), vc and vref at the trim code."""
    out = _core_node(netlist, "out")
    lines = [f"* model block run: reset and release at trim code {code}", header.rstrip(),
             netlist.rstrip()] + _levels(netlist) + _klu() + _bench_common(code) + [
        "Rrin vrin vrefin 1k",
        "* start high (reset, latch cleared) until 0.6 us, then low; 1 kOhm, 1 ns edge, 10 fF",
        "Vst sts 0 PWL(0 {vdd} 0.6u {vdd} 0.601u 0)", "Rst sts start 1k", "Cst start 0 10f",
        "Cpd pd 0 50f", "Rpd pd 0 10T",
        "Xch vdd 0 vrefin pd start t0 t1 t2 t3 t4 hold channel", "Chold hold 0 5f",
        ".control",
        f"save v(xch.{out}) v(xch.vc) v(xch.vref) v(hold) v(vdd)",
        "tran 1n 1.2u",
        f"meas tran out_rst avg v(xch.{out}) from=0.5u to=0.6u",
        "meas tran vc_rel avg v(xch.vc) from=0.5u to=0.6u",
        f"meas tran out_rel avg v(xch.{out}) from=1.0u to=1.1u",
        f"meas tran out_rel2 avg v(xch.{out}) from=1.1u to=1.2u",
        "meas tran vref_rel avg v(xch.vref) from=1.0u to=1.2u",
        "meas tran hold_max max v(hold) from=0.65u to=1.2u",
        "echo \"out_rst = $&out_rst\"", "echo \"out_rel = $&out_rel\"", "echo \"out_rel2 = $&out_rel2\"",
        "echo \"vc_rel = $&vc_rel\"", "echo \"vref_rel = $&vref_rel\"", "echo \"hold_max = $&hold_max\"",
        ".endc", ".end"]
    return "\n".join(lines) + "\n"


def deck_comparator(header, netlist, code, root):
    """The comparator, each from its own bias, inm on the dac's vref at the trim code, trip into the
    reset latch (2 fF of wire), hold into 5 fF: ramps on inp from vref - 50 mV to vref + 50 mV at 0.4 and
    0.04 V/us from a source through 1 kOhm (delay to hold from inp = vref), and a DC sweep of inp - vref
    (the offset: the inp - inm at which trip crosses vdd/2)."""
    t0 = 0.3e-6
    t_t, t_f, t_s = t0 + 0.1 / S_TOP, t0 + 0.1 / S_FAST, t0 + 0.1 / S_SLOW
    lines = [f"* model block run: comparator at trim code {code}", header.rstrip(),
             netlist.rstrip()] + _bench_common(code) + [
        "Rrc vrin rinc 1k", "Xd vdd 0 rinc t0 t1 t2 t3 t4 vcc vrefc dac",
        "* the latches cleared by a start pulse, then start low",
        "Vst sts 0 PWL(0 {vdd} 0.2u {vdd} 0.201u 0)", "Rst sts st 1k", "Cst st 0 10f",
        f"* fast ramp, {S_FAST:g} V/s, on top of vref",
        f"V1 r1 vrefc PWL(0 -0.05 {t0:g} -0.05 {t_f:.9g} 0.05)", "R1 r1 in1 1k",
        "Xb1 vdd 0 ibo1 ibc1 bias", "Xc1 vdd 0 ibc1 in1 vrefc trip1 comparator", "Cw1 trip1 0 2f",
        "Xr1 vdd 0 st trip1 vcc vcc vcc hold1 resetsw", "Ch1 hold1 0 5f",
        f"* slow ramp, {S_SLOW:g} V/s, on top of vref",
        f"V2 r2 vrefc PWL(0 -0.05 {t0:g} -0.05 {t_s:.9g} 0.05)", "R2 r2 in2 1k",
        "Xb2 vdd 0 ibo2 ibc2 bias", "Xc2 vdd 0 ibc2 in2 vrefc trip2 comparator", "Cw2 trip2 0 2f",
        "Xr2 vdd 0 st trip2 vcc vcc vcc hold2 resetsw", "Ch2 hold2 0 5f",
        f"* top ramp, {S_TOP:g} V/s, on top of vref",
        f"V4 r4 vrefc PWL(0 -0.05 {t0:g} -0.05 {t_t:.9g} 0.05)", "R4 r4 in4 1k",
        "Xb4 vdd 0 ibo4 ibc4 bias", "Xc4 vdd 0 ibc4 in4 vrefc trip4 comparator", "Cw4 trip4 0 2f",
        "Xr4 vdd 0 st trip4 vcc vcc vcc hold4 resetsw", "Ch4 hold4 0 5f",
        "* DC: inp - vref swept through zero",
        "V3 in3 vrefc 0", "Xb3 vdd 0 ibo3 ibc3 bias", "Xc3 vdd 0 ibc3 in3 vrefc trip3 comparator",
        "Cw3 trip3 0 2f",
        ".control",
        "save v(in1) v(in2) v(in4) v(vrefc) v(hold1) v(hold2) v(hold4) v(trip3) v(vdd)",
        f"tran 1n {t_s + 0.2e-6:.9g}",
        "let vh = v(vdd)[length(v(vdd))-1] / 2",
        "let d1 = v(in1) - v(vrefc)",
        "let d2 = v(in2) - v(vrefc)",
        "meas tran tc1 when d1=0 rise=1",
        "meas tran th1 when v(hold1)=vh rise=1 from=0.25u",
        "meas tran tc2 when d2=0 rise=1",
        "meas tran th2 when v(hold2)=vh rise=1 from=0.25u",
        "let d4 = v(in4) - v(vrefc)",
        "meas tran tc4 when d4=0 rise=1",
        "meas tran th4 when v(hold4)=vh rise=1 from=0.25u",
        "meas tran vr avg v(vrefc) from=0.25u to=0.3u",
        "let dt4 = th4 - tc4",
        "echo \"draw_top = $&dt4\"",
        "let df = th1 - tc1",
        "let ds = th2 - tc2",
        "echo \"draw_fast = $&df\"",
        "echo \"draw_slow = $&ds\"",
        "echo \"vref_cmp = $&vr\"",
        "dc V3 -0.02 0.02 0.05m",
        "let vh3 = v(vdd)[0] / 2",
        "meas dc vos when v(trip3)=vh3 rise=1",
        "echo \"vos_cmp = $&vos\"",
        ".endc", ".end"]
    return "\n".join(lines) + "\n"


def deck_leak(header, netlist, code, root):
    """The reset switch open (start low after a start pulse has cleared the latch), inn held at the
    dac's vc through a 0 V ammeter, out at the dac's vref (the end of the ramp): the switch's current
    into inn."""
    lines = [f"* model block run: reset switch leakage at trim code {code}", header.rstrip(),
             netlist.rstrip()] + _bench_common(code) + [
        "Rrl vrin rinl 1k", "Xd vdd 0 rinl t0 t1 t2 t3 t4 vcl vrefl dac",
        "* start pulse: a bench capacitor charged to vdd decays through 1 kOhm",
        "Cks sk 0 0.5n", "Rks sk 0 1k", "Rstl sk st 1k", "Vtr trs 0 0", "Rtr trs tr 1k",
        "Vam vcl innl 0",
        "Xr vdd 0 st tr innl vrefl vcl holdl resetsw", "Chl holdl 0 5f",
        ".ic v(sk)={vdd}",
        ".control",
        "optran 0 0 0 2n 6u 0",
        "op",
        "let iam = i(Vam)",
        "let hl = v(holdl)",
        "echo \"i_vam = $&iam\"",
        "echo \"hold_op = $&hl\"",
        ".endc", ".end"]
    return "\n".join(lines) + "\n"


def _ramp_deck(header, netlist, code, current, names, tstep, t_stop):
    """The release run with a photocurrent flowing (reset through the switch, then released): the
    time out takes to reach vref, and the highest hold until then, which must stay low."""
    t_ramp, hold = names
    out = _core_node(netlist, "out")
    lines = [f"* model block run: the integrator on the {current * 1e9:g} nA ramp at trim code {code}",
             header.rstrip(), netlist.rstrip()] + _levels(netlist) + _klu() + _bench_common(code) + [
        "Rrin vrin vrefin 1k",
        "Vst sts 0 PWL(0 {vdd} 0.6u {vdd} 0.601u 0)", "Rst sts start 1k", "Cst start 0 10f",
        f"Ipd pd 0 {current:g}", "Cpd pd 0 50f", "Rpd pd 0 10T",
        "Xch vdd 0 vrefin pd start t0 t1 t2 t3 t4 hold channel", "Chold hold 0 5f",
        ".control",
        f"save v(xch.{out}) v(xch.vref) v(hold) v(vdd)",
        f"tran {tstep:g} {t_stop:g}",
        f"let over = v(xch.{out}) - v(xch.vref)",
        "meas tran tx when over=0 rise=1 from=0.61u",
        "meas tran hr max v(hold) from=0.61u to=$&tx",
        f"let tr = tx - {T_RELEASE:g}",
        f"echo \"{t_ramp} = $&tr\"", f"echo \"{hold} = $&hr\"",
        ".endc", ".end"]
    return "\n".join(lines) + "\n"


def deck_ramp(header, netlist, code, root):
    """The integrator on the 340 nA ramp (3.4 V/us), from which the model's SR is fitted."""
    return _ramp_deck(header, netlist, code, I_TOP, FIGURES["ramp"], 0.2e-9, 1.2e-6)


def deck_lag(header, netlist, code, root):
    """The integrator on the 40 nA ramp (0.4 V/us), from which its lag on a slow ramp is fitted."""
    return _ramp_deck(header, netlist, code, I_LAG, FIGURES["lag"], 1e-9, 1.8e-6)


DECKS = {"integ": deck_integ, "release": deck_release, "comparator": deck_comparator,
         "leak": deck_leak, "ramp": deck_ramp, "lag": deck_lag}


class FigureError(ValueError):
    """A block-run figure is missing, garbled or makes no physical sense."""


def _get(figs, deck, name):
    try:
        v = figs[deck][name]
    except (KeyError, TypeError):
        raise FigureError(f"block run {deck}: figure {name} is missing") from None
    if isinstance(v, bool) or not isinstance(v, (int, float)) or not math.isfinite(v):
        raise FigureError(f"block run {deck}: figure {name} is not a finite number: {v!r}")
    return float(v)


def params_from_figures(figs, vdd, temp, t_start=T_LAUNCH, r_pd=R_PD):
    """Params from the block runs' figures {deck: {name: value}}. Raises FigureError on a missing or
    garbled figure, or one outside what the circuit can give."""
    g = {d: {n: _get(figs, d, n) for n in names} for d, names in FIGURES.items()}
    integ, rel, cmp_, leak, ramp = (g[d] for d in ("integ", "release", "comparator", "leak", "ramp"))
    if not 0.3 < integ["out_op"] < 0.7:
        raise FigureError(f"integrating operating point has out at {integ['out_op']} V")
    if (rel["hold_max"] > vdd / 2 or leak["hold_op"] > 0.1 or ramp["hold_ramp"] > vdd / 2
            or g["lag"]["hold_lag"] > vdd / 2):
        raise FigureError("the latch set in a block run that needs it clear")
    if abs(rel["out_rel2"] - rel["out_rel"]) > 1e-3:
        raise FigureError(f"out did not settle after release: {rel['out_rel']} V then {rel['out_rel2']} V")
    if not integ["zt_1k"] > 0:
        raise FigureError(f"transimpedance {integ['zt_1k']} is not positive")
    cf = 1.0 / (2 * math.pi * F_ZT * integ["zt_1k"])
    k = integ["k_noise_gain"]
    if not 1.0 <= k < 10.0:
        raise FigureError(f"1 + Cp/Cf = {k} is outside 1 ... 10")
    cp = (k - 1.0) * cf
    if not integ["fu_ota"] > 0:
        raise FigureError(f"unity-gain frequency {integ['fu_ota']} is not positive")
    vos_ota = rel["out_rst"] - rel["vc_rel"]
    vos_cmp = cmp_["vos_cmp"]
    q_inj = cf * (rel["out_rst"] - rel["out_rel"])
    td_fast = cmp_["draw_fast"] - vos_cmp / S_FAST
    td_slow = cmp_["draw_slow"] - vos_cmp / S_SLOW
    td_top = cmp_["draw_top"] - vos_cmp / S_TOP
    if not (td_top > 0 and td_fast > 0 and td_slow > 0):
        raise FigureError(f"comparator delay is not positive after its offset: {td_top} s at "
                          f"{S_TOP:g} V/s, {td_fast} s at {S_FAST:g} V/s, {td_slow} s at {S_SLOW:g} V/s")
    p_d = math.log(td_slow / td_fast) / math.log(S_FAST / S_SLOW)
    p_d_fast = math.log(td_fast / td_top) / math.log(S_TOP / S_FAST)
    i_sw = -leak["i_vam"]          # the ammeter carries current from vc into inn: the switch takes it
    t_abs = temp + 273.15
    q_reset2 = K_B * t_abs * (cf + cp)
    q_n = math.sqrt(q_reset2 + (cf * integ["vn_int_v"]) ** 2)
    p = Params(cf=cf, cp=cp, vc=rel["vc_rel"], vref=rel["vref_rel"], v_os=vos_ota - vos_cmp,
               q_inj=q_inj, i_sw=i_sw, r_pd=r_pd, omega_u=2 * math.pi * integ["fu_ota"],
               t_d=td_fast, s_d=S_FAST, p_d=p_d, p_d_fast=p_d_fast, t_start=t_start, q_n=q_n,
               temp=temp)
    # t_x and SR in turn. out rises from its reset level by vref - out_rst + Q_inj/Cf in each
    # measured ramp time. SR moves the 40 nA lag only by its atanh(x)/x, about 0.1 %.
    lag_run = g["lag"]
    for name, value in (("lag", lag_run["t_ramp_lag"]), ("ramp", ramp["t_ramp_top"])):
        if not value > 0:
            raise FigureError(f"block run {name}: ramp time {value} s is not positive")
    u = rel["vref_rel"] - rel["out_rst"] + q_inj / cf
    s_lag, s_top = (I_LAG - i_leak(p)) / cf, (I_TOP - i_leak(p)) / cf
    sr = math.inf
    for _ in range(FIT_ROUNDS):
        try:
            p = replace(p, t_x=t_x_from_ramp(lag_run["t_ramp_lag"], u, s_lag, replace(p, sr=sr)))
        except ValueError as exc:
            raise FigureError(f"block run lag: {exc}") from None
        try:
            fitted = sr_from_ramp(ramp["t_ramp_top"], u, s_top, p)
        except ValueError as exc:
            raise FigureError(f"block run ramp: {exc}") from None
        settled = fitted == sr or abs(fitted - sr) <= 1e-6 * fitted
        sr = fitted
        if settled:
            return replace(p, sr=sr)
    raise FigureError(f"t_x and SR did not settle in {FIT_ROUNDS} rounds")


def measure_params(folder, header, netlist, code, vdd, temp, root, log=print, workers=2):
    """Run the block decks (at most `workers` at once) and return (Params, figures)."""
    from concurrent.futures import ThreadPoolExecutor
    from phologq import spice

    def one(name):
        text = DECKS[name](header, netlist, code, root)
        return name, spice.run(text, folder, f"model_{name}", FIGURES[name], timeout=900)

    with ThreadPoolExecutor(max_workers=workers) as pool:
        figs = dict(pool.map(one, DECKS))
    for name, values in figs.items():
        log(f"block run {name}: " + ", ".join(f"{k} = {v:.6g}" for k, v in values.items()))
    return params_from_figures(figs, vdd, temp), figs


def describe(p):
    """One line a term: the parameters and what each costs at 4 nA."""
    i = 4e-9
    t = t_trip(i, p)
    return "\n".join([
        f"Cf = {p.cf * 1e15:.3f} fF, Cp = {p.cp * 1e15:.2f} fF (1 + Cp/Cf = {1 + p.cp / p.cf:.4f})",
        f"Vc = {p.vc * 1e3:.3f} mV, Vref = {p.vref * 1e3:.3f} mV, V_os = {p.v_os * 1e3:.3f} mV",
        f"Q_trip = {q_trip(p) * 1e15:.4f} fC, Q_inj = {p.q_inj * 1e15:.4f} fC, q_n = {p.q_n * 1e15:.4f} fC rms",
        f"I_sw = {p.i_sw * 1e12:.5f} pA, shunt {p.vc / p.r_pd * 1e12:.4f} pA: I_leak = {i_leak(p) * 1e12:.5f} pA",
        f"omega_u = 2 pi x {p.omega_u / 2 / math.pi / 1e6:.3f} MHz: (1 + Cp/Cf)/omega_u = "
        f"{(tau(p) - p.t_x) * 1e9:.2f} ns, t_x = {p.t_x * 1e9:.2f} ns, so tau = {tau(p) * 1e9:.2f} ns",
        f"SR = {p.sr / 1e6:.3f} V/us: at 340 nA t_lag = {t_lag(p, slope(I_TOP, p)) * 1e9:.2f} ns and "
        f"t_trip = {t_trip(I_TOP, p) * 1e9:.2f} ns",
        f"t_d = {p.t_d * 1e9:.2f} ns at {p.s_d / 1e6:g} V/us, exponent {p.p_d:.3f} below and "
        f"{p.p_d_fast if p.p_d_fast is not None else p.p_d:.3f} above: {t_delay(i, p) * 1e9:.2f} ns at 4 nA",
        f"t_start = {p.t_start * 1e9:.2f} ns; at 4 nA t_trip = {t * 1e6:.5f} us",
    ])


def with_changes(p, **kw):
    return replace(p, **kw)
