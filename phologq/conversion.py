import math
import os
import re
from dataclasses import dataclass
from pathlib import Path

from phologq import cosim, spice

ROOT = Path(__file__).resolve().parent.parent
F_PRI = 9.51e6                 # Hz, primary clock at base exposure
T_LEAD = 0.4e-6                # s, reset before the exposure (the bias and DAC start at the op point)
Q_MAX = 56e-15                 # C, the largest trip charge a run allows for: code 31 at cap wcs, +10 %
LEVELS = ("dac", "core", "channel")   # levels above the leaf cells, lowest first
VVP = "phologq_logic.vvp"      # the quantizer compiled for ivlng, in each run folder (lower case)

# Keep the largest step under the comparator's decision (3.6 to 10 ns), so that the step control
# follows the regenerative edge at the trip. At 10 ns the 9.51 MHz conversions stopped with 'timestep
# too small' at ff_hot.
TSTEP = 2e-9                   # s
# Without the logic 5 ns stays within 0.004 % of a 2 ns reference on the trip time at every corner,
# where 10 ns was 0.09 % off at ss_cold (make stepcheck).
ANALOG_TSTEP = 5e-9            # s
TIMEOUT = 1800                 # s, a guard against a hung co-simulation; a run that hits it fails

# Transients of the extracted macro take KLU. Magic gives each rppd body of the string its own node,
# coupled by a few aF to the taps, and ngspice's default solver spent seven times as long factoring
# that matrix (compdelay deck at tt: 160 s against 23 s, delay_ns the same to 1 ps). A .noise
# analysis goes back to the default solver (option sparse), since under KLU it prints nothing.
KLU = ["* KLU for the extracted macro's matrix", ".option klu"]


@dataclass
class Conversion:
    t0: float          # s, the clk edge that starts the exposure
    t_start: float     # s, start's fall at the pin (analog reset opens)
    t_hold: float      # s, hold rose (the trip), or None
    t_done: float      # s, done rose, or None
    code: int          # d[7:0] at the end of the run, or None without done
    vdd: float         # V, the supply the run saw
    temp: float        # C, the temperature ngspice reported
    extra: dict = None  # the figures of the deck's added measures

    @property
    def t_trip(self):
        """The analog trip time, from reset opening to hold."""
        return None if self.t_hold is None else self.t_hold - self.t_start


def deck(header, netlist, *, vdd, i_pd, code, f_clk=F_PRI, restart_at=None, conditions=None,
         t_max=None, watch_trip=False, logic=True, tstep=None, restart_width=None, i_restart=None,
         stop_at_trip=True, measures=()):
    """The text of one conversion deck.

    vdd: the run's supply (V) for the logic thresholds, equal to the deck's {vdd}
    i_pd: photocurrent (A), and i_restart the photocurrent from a second start on
    code: trim code 0..31 on t4..t0
    restart_at: time after t0 of a second start (s), launched from the first clock edge at or after it
    restart_width: that start's width (s), three periods when not given
    conditions: (temp, vdd) written after the corner header, as for the trim at 27 C and 1.2 V
    t_max: stop time after t0 (s)
    watch_trip: also print trip_early, the highest v(trip) from reset release to 0.9 of the trip time
    logic: the quantizer in the loop through d_cosim, or the analog macro alone without a clock
    tstep: the largest time step (s), TSTEP or ANALOG_TSTEP when not given
    stop_at_trip: end a run without the logic at hold, else at t_max
    measures: control lines added after the run's own measures
    """
    tp = 1.0 / f_clk
    k0 = int(round(T_LEAD / tp)) + 2
    t0 = k0 * tp
    launch = 1e-9                               # start changes 1 ns after the clk edge
    t_run = t_max if t_max is not None else Q_MAX / i_pd + 24 * tp + 0.3e-6
    if restart_at is not None:
        t_run += restart_at
    t_stop = t0 + t_run

    # start, and a second start
    start_pwl = [(0, "vdd"), (t0 + launch, "vdd"), (t0 + launch + 1e-9, "0")]
    if restart_at is not None:
        kr = k0 + int(math.ceil(restart_at / tp - 1e-9))
        width = 3 * tp if restart_width is None else restart_width
        start_pwl += [((kr * tp) + launch, "0"), ((kr * tp) + launch + 1e-9, "vdd"),
                      (kr * tp + width + launch, "vdd"), (kr * tp + width + launch + 1e-9, "0")]
        t_restart = kr * tp + launch
        t0 = kr * tp + width
    pwl = " ".join(f"{t:.12g} {{{v}}}" if v == "vdd" else f"{t:.12g} 0" for t, v in start_pwl)
    bits = [(code >> b) & 1 for b in range(5)]

    # circuit
    lines = [f"* phologq conversion: {i_pd:.4g} A, trim code {code}, clk {f_clk / 1e6:.4g} MHz",
             header.rstrip()]
    if conditions is not None:
        ctemp, cvdd = conditions
        lines += [f".temp {ctemp}", f".param vdd={cvdd}"]
    lines += [netlist.rstrip()]
    lines += levels(netlist)
    lines += [
        "* supply through 1 Ohm, with the macro's own decoupling left to the chip",
        "Vsup vsup 0 {vdd}",
        "Rsup vsup vdd 1",
        "* reference 0.9 V through 1 kOhm",
        "Vrin vrin 0 {vrefin}",
        "Rrin vrin vrefin 1k",
        "* trim pins from the rails through 1 kOhm",
    ]
    for b, v in enumerate(bits):
        lines += [f"Vt{b} ts{b} 0 {'{vdd}' if v else '0'}", f"Rt{b} ts{b} t{b} 1k"]
    lines += [
        "* photodiode: current pulled out of pd, 50 fF junction, 10 TOhm shunt",
        f"Ipd pd 0 {i_pd:.6g}" if i_restart is None else
        f"Ipd pd 0 PWL(0 {i_pd:.6g} {t_restart:.12g} {i_pd:.6g} {t_restart + 1e-9:.12g} {i_restart:.6g})",
        "Cpd pd 0 50f",
        "Rpd pd 0 10T",
    ]
    if logic:
        lines += [
            "* clk through 1 kOhm with 1 ns edges, 10 fF for the logic's input and wire",
            f"Vclk clks 0 PULSE(0 {{vdd}} 0 1n 1n {tp / 2 - 1e-9:.12g} {tp:.12g})",
            "Rclk clks clk 1k",
            "Cclk clk 0 10f",
        ]
    lines += [
        "* start through 1 kOhm with 1 ns edges, 10 fF for the logic's input and wire",
        f"Vst sts 0 PWL({pwl})",
        "Rst sts start 1k",
        "Cst start 0 10f",
        "* the macro; hold drives the synchronizer's first flop (input and wire, 5 fF)",
        "Xch vdd 0 vrefin pd start t0 t1 t2 t3 t4 hold channel",
        "Chold hold 0 5f",
    ]

    # options, logic and analysis
    if tstep is None:
        tstep = TSTEP if logic else ANALOG_TSTEP
    out = "xch." + core_node(netlist, "out")
    watch = " v(xch.trip)" if watch_trip else ""
    lines += [
        "* rshunt: 1e15 Ohm from every node to ground (0.3 fA at pd, 1e-4 of the 3.4 pA low end), without",
        "* which the transient stopped with 'timestep too small' where start falls once the OTA's output",
        "* carries its MIM load",
        ".option rshunt=1e15",
    ] + KLU
    if logic:
        lines += cosim.cosim_lines(vdd, "clk", "start", "hold", "done",
                                   [f"d{i}" for i in range(7, -1, -1)], vvp=VVP)
        lines += [
            "* ngspice tightens trtol to 1 for XSPICE devices; ngspice's default 7 keeps the analog",
            "* accuracy (0.05 % on the trip time at 4 nA, against trtol 1) at 60 % of the time points.",
            ".option xtrtol=7",
            ".control",
            "save v(done) v(hold) v(vdd) " + " ".join(f"v(d{i})" for i in range(8)) + watch,
            f"stop when v(done) > {0.9 * vdd:.6g}",
        ]
    else:
        lines += [".control", f"save v(hold) v(vdd) v({out}) v(xch.vref)" + watch]
        if restart_at is None and stop_at_trip:
            lines.append(f"stop when v(hold) > {0.9 * vdd:.6g}")
    lines += [
        f"tran {tstep:.3g} {t_stop:.12g}",
        f"let vh = {vdd / 2:.6g}",
        "let vdd_end = v(vdd)[length(v(vdd))-1]",
        f"meas tran t_hold when v(hold)={vdd / 2:.6g} rise=1 from={t0:.12g}",
    ]
    if logic:
        lines += [f"meas tran t_done when v(done)={vdd / 2:.6g} rise=1 from={t0:.12g}", "let code = 0"]
    if watch_trip:
        t_release = t0 + launch + 0.5e-9
        lines += [f"let tw = {t_release:.12g} + 0.9 * (t_hold - {t_release:.12g})",
                  f"meas tran trip_early max v(xch.trip) from={t_release:.12g} to=$&tw",
                  'echo "trip_early = $&trip_early"']
    if logic:
        lines += [f"let code = code + {1 << i} * (v(d{i})[length(v(d{i}))-1] gt vh)" for i in range(8)]
    lines += list(measures)
    lines += [
        f'echo "t0 = {t0:.12g}"',
        f'echo "t_start = {t0 + launch + 0.5e-9:.12g}"',
        'echo "t_hold = $&t_hold"',
    ]
    if logic:
        lines += ['echo "t_done = $&t_done"', 'echo "code = $&code"']
    lines += ['echo "vdd_seen = $&vdd_end"', ".endc", ".end"]
    return "\n".join(lines) + "\n"


def levels(netlist):
    """.include lines for the levels above the leaf cells that the netlist does not define.

    A drawn level comes in the netlist as its extraction, which stands for the levels below it, so
    nothing is included under a defined channel. Under signoff ($SIGNOFF_NETLIST set) a missing level
    raises spice.SimError, since its schematic would leave the drawn wiring out of a figure that
    claims the extraction.
    """
    defined = {d.lower() for d in re.findall(r"^\s*\.subckt\s+(\S+)", netlist, re.IGNORECASE | re.MULTILINE)}
    if "channel" in defined:
        return []
    missing = [name for name in LEVELS if name not in defined]
    if missing and os.environ.get("SIGNOFF_NETLIST"):
        raise spice.SimError(f"signoff's netlist defines no {', '.join(missing)}: list the channel among "
                             "the bench's cells")
    return [f".include {ROOT / 'spice' / name}.spice" for name in missing]


def core_node(netlist, name):
    """A net of the core as seen from the channel: xcore.NAME in the schematic, xcore_NAME once the
    channel is extracted flat."""
    m = re.search(r"^\s*\.subckt\s+channel\b(.*?)^\s*\.ends", netlist,
                  re.IGNORECASE | re.MULTILINE | re.DOTALL)
    if m and not re.search(r"^\s*xcore\s", m.group(1), re.IGNORECASE | re.MULTILINE):
        return f"xcore_{name}"
    return f"xcore.{name}"


def prepare(folder):
    """Compile the quantizer RTL into the run folder, for d_cosim."""
    Path(folder).mkdir(parents=True, exist_ok=True)
    try:
        cosim.build(str(Path(folder) / VVP))
    except cosim.CosimError as exc:
        raise spice.SimError(f"the quantizer RTL did not build: {exc}") from None


def run(folder, name, header, netlist, **kw):
    """Run one conversion; raises spice.SimError unless hold and done both rose and a code was read.

    Without the logic, done and the code come from the code rule at the trip time on the grid of f_clk.
    Extra figures of the added measures are named in `figures`.
    """
    logic = kw.get("logic", True)
    extra = list(kw.pop("figures", ()))
    if logic and not (Path(folder) / VVP).is_file():
        raise spice.SimError(f"no compiled logic {VVP} in {folder}: call prepare() first")
    text = deck(header, netlist, **kw)

    names = ["t0", "t_start", "t_hold", "vdd_seen"] + (["t_done", "code"] if logic else []) + extra
    if kw.get("watch_trip"):
        names.append("trip_early")
    fig = spice.run(text, folder, name, names, timeout=TIMEOUT)
    if logic:
        try:
            cosim.check_log(Path(folder, f"{name}.log").read_text())
        except cosim.CosimError as exc:
            raise spice.SimError(f"{name}: {exc}") from None
    else:
        fig.update(on_grid(fig["t_hold"], fig["t0"], 1.0 / kw.get("f_clk", F_PRI)))

    if kw.get("watch_trip") and fig["trip_early"] > kw["vdd"] / 2:
        raise spice.SimError(f"{name}: trip rose to {fig['trip_early']:.3f} V before 0.9 of the trip "
                             "time (design review R1)")
    log = Path(folder, f"{name}.log").read_text()
    temp = temperature(log)
    vdd = kw["vdd"]
    if abs(fig["vdd_seen"] - vdd) > 0.01 * vdd:
        raise spice.SimError(f"{name}: the macro saw {fig['vdd_seen']} V, not the {vdd} V asked for")
    return Conversion(fig["t0"], fig["t_start"], fig["t_hold"], fig["t_done"], int(fig["code"]),
                      fig["vdd_seen"], temp, {name: fig[name] for name in extra})


def on_grid(t_hold, t0, tp):
    """done's time and the code for a trip at t_hold, by the code rule."""
    from phologq import coderule
    t = t_hold - t0
    if not t > 0:
        raise spice.SimError(f"hold rose at {t_hold!r} s, not after the exposure began at {t0!r} s")
    return {"t_done": t0 + coderule.done_time(t, tp), "code": coderule.code_of_time(t, tp)}


def temperature(log):
    """The temperature that the log says the analysis ran at; raises spice.SimError without one."""
    for line in log.splitlines():
        if line.strip().startswith("Doing analysis at TEMP"):
            return float(line.split("=")[1].split()[0])
    raise spice.SimError("the log does not say at which temperature the analysis ran")


def run_many(jobs, workers=2, kwargs=None):
    """Run several conversions at once, each one ngspice process of one thread.

    jobs is [(folder, name, header, netlist)], and kwargs one dict of deck arguments for each job.
    """
    from concurrent.futures import ThreadPoolExecutor
    kwargs = kwargs or [{}] * len(jobs)
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = [pool.submit(run, *args, **kw) for args, kw in zip(jobs, kwargs)]
        return [f.result() for f in futures]


def trim_through_pins(folder, header, netlist, log=print, logic=True):
    """The production trim on this corner's transistors at 27 C and 1.2 V; returns the TrimResult.

    Each measurement is a whole 4 nA conversion clocked at 80.8 MHz, with T read from done's rise. A
    done later than the procedure's wait after start's fall (trim.T_WAIT) is a missing measurement,
    as the tester sees it. The result's `done` holds, for every code the routine asked for, the time
    from start's fall to done (s, None without done). The decks differ only in the trim pins'
    sources, so under mismatch they all see one die.
    """
    from phologq import coderule, trim

    tp = 1.0 / trim.F_TRIM
    if logic:
        prepare(folder)
    done = {}

    def one(code):
        conv = run(folder, f"trim_code{code:02d}", header, netlist, vdd=1.2, i_pd=trim.I_TRIM,
                   code=code, f_clk=trim.F_TRIM, conditions=(27, 1.2), logic=logic)
        if abs(conv.temp - 27) > 1e-6:
            raise spice.SimError(f"trim run at code {code} ran at {conv.temp} C, not 27 C")
        if conv.t_done is None:
            done[code] = None
            log(f"trim conversion at code {code}: no done")
            return None
        done[code] = conv.t_done - conv.t_start
        if not trim.within_wait(conv.t_done, conv.t_start):
            log(f"trim conversion at code {code}: done {done[code] * 1e6:.4f} us after start fell, "
                f"past the {trim.T_WAIT * 1e6:g} us wait, analog trip {conv.t_trip * 1e6:.4f} us: "
                "a missing measurement")
            return None
        t = trim.t_from_done(conv.t_done, conv.t0, tp, coderule.DONE_LATENCY_EDGES)
        log(f"trim conversion at code {code}: done at {conv.t_done * 1e6:.4f} us "
            f"({done[code] * 1e6:.4f} us after start fell), T {t * 1e6:.4f} us, "
            f"analog trip {conv.t_trip * 1e6:.4f} us")
        return t

    cache = {}

    def measure(code):
        if code not in cache:
            cache[code] = one(code)
        return cache[code]

    # both probes side by side
    a, b = trim.PROBES
    from concurrent.futures import ThreadPoolExecutor
    with ThreadPoolExecutor(max_workers=2) as pool:
        fa, fb = pool.submit(one, a), pool.submit(one, b)
        cache[a], cache[b] = fa.result(), fb.result()
    try:
        result = trim.trim(measure)
    except trim.TrimError as exc:
        log(f"trim failed: {exc}; start to done by code: "
            + ", ".join(f"{c}: {'none' if t is None else f'{t * 1e6:.4f} us'}" for c, t in done.items()))
        raise
    result.done = dict(done)
    log(result.describe())
    log(f"longest time from start's fall to done: {longest_done(result) * 1e6:.4f} us "
        f"(the wait is {trim.T_WAIT * 1e6:g} us)")
    return result


def longest_done(result):
    """The longest time from start's fall to done (s) of the conversions that a trim asked for."""
    times = [result.done.get(code) for code in result.measured]
    if not times or any(t is None for t in times):
        raise spice.SimError(f"the trim's done times are incomplete: {result.done!r}")
    return max(times)
