"""d_cosim glue: channel_logic (rtl/) inside an ngspice deck, run by Icarus Verilog (ivlng).

The logic has one input vector vin = {clk, start, hold} and one output vector vout = {done, d[7:0]};
d_cosim maps the first node of a bracketed list to the vector's most significant bit.  Analog pins
reach the logic through adc_bridge (threshold vdd/2) and leave it through dac_bridge (0 and vdd,
1 ns edges).  Bridges and d_cosim default to 1 ns delays: here each is set explicitly (0.1 ns into
the logic, 0.1 ns out of it, 1 ns edges on the analog outputs), so done's analog edge crosses vdd/2
DELAY_TO_PIN after the logic's clock edge.

Use:
    python3 -m phologq.cosim build OUT.vvp     compiles rtl/ for ivlng (iverilog -g2012)
    vvp = link_lower(OUT.vvp, run_folder)       ngspice lowers the case of paths in sim_args:
                                                a lower-case link in the run folder, and ngspice
                                                started in that folder
    lines = cosim_lines(vdd, clk, start, hold, done, d, vvp)
    log = run_ngspice("deck.cir", run_folder, [vvp])

Traps met here (ngspice 45, Icarus 13):
- When d_cosim can't open the .vvp, ngspice does not fail: it warns "Unable to open input file" and
  "mismatched XSPICE/co-simulator input counts" and simulates with the outputs stuck, or (seen in
  one of two runs of the same deck) deadlocks for good in ivlng's threads.  run_ngspice() checks
  that each .vvp is there first, runs with a time-out and stdin closed, and check_log() turns the
  warnings into an error.
- The .vvp must come from the iverilog whose libvvp ngspice loads (/usr/local/lib/ngspice/libvvp.so
  here, Icarus 13; an Icarus 12 also stands in /usr/bin).  build() uses the first iverilog on PATH
  and checks its major version against IVERILOG_MAJOR.
- adc_bridge sees clk on the analog time grid: with a 1 ns maximum step, done's analog edge came
  0.2 ns later than DELAY_TO_PIN after clk's crossing (tests/test_cosim.py allows 1 ns).

Time: the glue alone (bench pulse sources into the bridges, no transistors), a 12 us transient at
80.8 MHz with `.tran 0.1n 12u 0 1n` takes 1.0 s wall (0.5 s user) of ngspice on one thread here
(three runs of the deck of tests/test_cosim.py, 2026-12-22).  In the channel the transistors
dominate; the logic adds a breakpoint at each clk edge (about 1 000 periods in 12 us).
"""

import os
import re
import shutil
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
RTL = ("rtl/quantizer.sv", "rtl/pixel_code.sv", "rtl/channel_logic.sv")
TOP = "channel_logic"
IVERILOG_MAJOR = 13            # the libvvp that ngspice's ivlng loads on this machine
BRIDGE_DELAY = 0.1e-9          # s, adc_bridge rise/fall delay and d_cosim output delay
EDGE = 1e-9                    # s, dac_bridge rise and fall times
DELAY_TO_PIN = 2 * BRIDGE_DELAY + EDGE / 2   # clk's crossing of vdd/2 to an output's

_LOAD_ERRORS = ("Unable to open input file", "mismatched XSPICE/co-simulator",
                "failed to load simulation", "d_cosim failed")


class CosimError(Exception):
    pass


def build(out, root=ROOT, iverilog="iverilog"):
    """Compile the RTL into a .vvp for ivlng.  Raises if iverilog is missing, of another major
    version than ngspice's libvvp, or fails."""
    exe = shutil.which(iverilog)
    if exe is None:
        raise CosimError("%s not found" % iverilog)
    ver = subprocess.run([exe, "-V"], stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                         text=True, stdin=subprocess.DEVNULL).stdout
    m = re.search(r"Icarus Verilog version (\d+)\.", ver)
    if not m or int(m.group(1)) != IVERILOG_MAJOR:
        raise CosimError("%s is not Icarus Verilog %d: %s" % (exe, IVERILOG_MAJOR, ver.splitlines()[:1]))
    cmd = [exe, "-g2012", "-I", os.path.join(root, "rtl"), "-s", TOP, "-o", out]
    cmd += [os.path.join(root, f) for f in RTL]
    p = subprocess.run(cmd, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
                       stdin=subprocess.DEVNULL)
    if p.returncode != 0 or not os.path.isfile(out):
        raise CosimError("iverilog failed:\n" + p.stdout)
    return out


def link_lower(vvp, folder, name="phologq_logic.vvp"):
    """A lower-case link to vvp in folder; returns the name to give cosim_lines (relative to
    folder, where ngspice must run)."""
    if name != name.lower():
        raise CosimError("link name must be lower case: %s" % name)
    link = os.path.join(folder, name)
    if os.path.lexists(link):
        os.remove(link)
    os.symlink(os.path.abspath(vvp), link)
    return name


def cosim_lines(vdd, clk, start, hold, done, d, vvp="phologq_logic.vvp", name="logic"):
    """SPICE lines that put channel_logic into a deck.  vdd is the supply in volts (a number:
    the thresholds are written as numbers), clk/start/hold/done are node names, d the eight
    node names d7 ... d0, vvp the lower-case path (relative to ngspice's working folder) of the
    compiled logic."""
    if vvp != vvp.lower():
        raise CosimError("ngspice lowers the case of sim_args: give a lower-case path, not %s" % vvp)
    if len(d) != 8:
        raise CosimError("d needs eight nodes (d7 ... d0), got %d" % len(d))
    vdd = float(vdd)
    if not 0.5 < vdd < 2.0:
        raise CosimError("vdd %r V is not a supply of this kit's core devices" % vdd)
    n = name
    din = ["%s_%s" % (n, s) for s in ("clk", "start", "hold")]
    dout = ["%s_done" % n] + ["%s_d%d" % (n, k) for k in range(7, -1, -1)]
    return [
        "* %s: channel_logic through d_cosim (Icarus); vin = {clk, start, hold}, vout = {done, d7..d0}" % n,
        "a%s_in [%s %s %s] [%s] %s_adc" % (n, clk, start, hold, " ".join(din), n),
        ".model %s_adc adc_bridge in_low=%.6g in_high=%.6g rise_delay=%.3g fall_delay=%.3g"
        % (n, vdd / 2, vdd / 2, BRIDGE_DELAY, BRIDGE_DELAY),
        "a%s [%s] [%s] %s_dut" % (n, " ".join(din), " ".join(dout), n),
        ".model %s_dut d_cosim simulation=\"ivlng\" sim_args=[\"%s\"] delay=%.3g"
        % (n, vvp, BRIDGE_DELAY),
        "a%s_out [%s] [%s %s] %s_dac" % (n, " ".join(dout), done, " ".join(d), n),
        ".model %s_dac dac_bridge out_low=0 out_high=%.6g out_undef=%.6g t_rise=%.3g t_fall=%.3g"
        % (n, vdd, vdd / 2, EDGE, EDGE),
    ]


def check_vvp(folder, vvp):
    """Raise unless the .vvp that a deck names (relative to folder) is a readable file."""
    path = os.path.join(folder, vvp)
    if not os.path.isfile(path):
        raise CosimError("the logic %s is not in %s (ngspice would run without it or hang)" % (vvp, folder))
    return path


def run_ngspice(deck, folder, vvps, timeout_s=1800):
    """Run `ngspice -b deck` in folder, stdin closed, after checking each .vvp; return the log.
    Raises on a missing .vvp, a time-out, a non-zero exit or a d_cosim warning in the log."""
    for vvp in vvps:
        check_vvp(folder, vvp)
    if shutil.which("ngspice") is None:
        raise CosimError("ngspice not found")
    try:
        p = subprocess.run(["ngspice", "-b", deck], cwd=folder, stdin=subprocess.DEVNULL,
                           stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
                           timeout=timeout_s)
    except subprocess.TimeoutExpired:
        raise CosimError("ngspice timed out after %d s on %s" % (timeout_s, deck))
    if p.returncode != 0:
        raise CosimError("ngspice exited with %d on %s" % (p.returncode, deck))
    check_log(p.stdout)
    return p.stdout


def check_log(text):
    """Raise if the ngspice log shows that d_cosim did not load or run the logic."""
    for e in _LOAD_ERRORS:
        if e.lower() in text.lower():
            raise CosimError("d_cosim did not run the logic: '%s' in the ngspice log" % e)
    return True


def main(argv):
    if len(argv) == 3 and argv[1] == "build":
        try:
            build(argv[2])
        except CosimError as e:
            sys.stderr.write("cosim: %s\n" % e)
            return 1
        return 0
    sys.stderr.write("usage: python3 -m phologq.cosim build OUT.vvp\n")
    return 2


if __name__ == "__main__":
    sys.exit(main(sys.argv))
