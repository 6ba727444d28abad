#!/usr/bin/env python3
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
from lecsa_post import Refused, check_ngspice_log, report, run_parameter, work_dir  # noqa: E402
from thd_post import FILES, FLOOR_SCALE, FREQUENCY, PERIOD, RECORD, SETTLE, measure  # noqa: E402

DEFAULT_AMPLITUDE = 0.25       # V, 0.5 Vpp
DEFAULT_RELTOL = 1e-5

DECK = """LECSA whole-filter THD, {role} run at {amplitude:.6g} V
.include {header}
.include {netlist}
.include {root}/spice/lecsa_caps.sp
.include {root}/spice/lecsa_int1.sp
.include {root}/spice/lecsa_int2.sp
.include {root}/spice/lecsa.sp

.param lecsa_period = {period:.6g}
.param lecsa_amp = {amplitude:.9g}
.param lecsa_freq = {frequency:.6g}

* SUPPLIES AND REFERENCE
vsup vdd 0 {{vdd}}
vref vcmsrc 0 {{vcm}}
rref vcmsrc vcm 20

* BENCH CLOCK, PHASE 1 WHILE HIGH
vclk clksrc 0 pulse(0 {{vdd}} 0 2n 2n {{lecsa_period/2-2n}} {{lecsa_period}})
rclk clksrc clk 50

* INPUT
vsig sigsrc 0 sin({{vcm}} {{lecsa_amp}} {{lecsa_freq}})
rsig sigsrc vin 100

xdut vin vout vcm clk vdd 0 lecsa

* NEXT STAGE
xload vout 0 sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47

.ic v(xdut.xint1.g1)={{vcm}} v(xdut.xint2.g2)={{vcm}} v(xdut.xint3.g3)={{vcm}}
+ v(xdut.v1)={{vcm}} v(xdut.v2)={{vcm}} v(vout)={{vcm}}

.save v(vout) v(vcm)
.option reltol={reltol:.3g} klu
.tran 50n {stop:.6g}
.control
set num_threads=1
set ngbehavior=hsa
set numdgt=12
run
wrdata {data} v(vout) v(vcm)
.endc
.end
"""


# AMPLITUDE AND TOLERANCE
def amplitude_from(environment, header_text):
    """The tone's amplitude, 0.25 V unless the run sets amp, and under vcm."""
    if "SIGNOFF_AMP" not in environment and re.search(r"^\.param\s+amp\s*=", header_text, re.M | re.I):
        raise Refused("the corner's header sets amp but SIGNOFF_AMP is not set")
    vcm = float(environment.get("SIGNOFF_VCM", "nan"))
    return run_parameter(environment, "amp", DEFAULT_AMPLITUDE, 0.0, vcm)


def reltol_from(environment):
    return run_parameter(environment, "reltol", DEFAULT_RELTOL, 1e-8, 1e-3)


# DECKS
def check_header(header_text):
    """A parameter of the run that the deck sets again would be overridden without a word."""
    own = set(re.findall(r"^\.param\s+(\w+)", DECK, re.M | re.I))
    given = set(re.findall(r"^\.param\s+(\w+)\s*=", header_text, re.M | re.I))
    clash = sorted(name for name in given if name.lower() in {word.lower() for word in own})
    if clash:
        raise Refused(f"the run sets {', '.join(clash)}, which the deck sets itself; use amp and reltol")


def deck_text(role, amplitude, header, netlist, reltol=DEFAULT_RELTOL, settle=SETTLE, record=RECORD):
    return DECK.format(role=role, amplitude=amplitude, header=header, netlist=netlist, root=ROOT,
                       period=PERIOD, frequency=FREQUENCY, reltol=reltol,
                       stop=(settle + record) * PERIOD, data=FILES[role])


def run_both(folder, decks):
    """Both decks at once, one ngspice thread each; CPU seconds of each from its own rusage."""
    processes = {}
    for role, text in decks.items():
        (folder / f"thd_{role}.sp").write_text(text)
        processes[role] = subprocess.Popen(
            ["ngspice", "-b", f"thd_{role}.sp", "-o", f"thd_{role}.log"], cwd=folder,
            stdin=subprocess.DEVNULL, stdout=subprocess.DEVNULL, stderr=subprocess.STDOUT)
    seconds, failed = {}, []
    for role, process in processes.items():
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
        seconds[role] = usage.ru_utime + usage.ru_stime
        if process.returncode != 0:
            failed.append(f"thd_{role}.sp (exit {process.returncode})")
    if failed:
        raise Refused("ngspice failed on " + ", ".join(failed))
    for role in decks:
        check_ngspice_log(folder / f"thd_{role}.log")
    return seconds


def run(folder):
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist or not Path(header).is_file() or not Path(netlist).is_file():
        raise Refused("SIGNOFF_HEADER and SIGNOFF_NETLIST must name the corner's files")
    header_text = Path(header).read_text()
    check_header(header_text)
    amplitude = amplitude_from(os.environ, header_text)
    reltol = reltol_from(os.environ)
    decks = {"tone": deck_text("tone", amplitude, header, netlist, reltol),
             "floor": deck_text("floor", amplitude / FLOOR_SCALE, header, netlist, reltol)}
    seconds = run_both(folder, decks)
    figures = measure(folder, amplitude)
    figures["amp_v"] = amplitude
    figures["reltol"] = reltol
    figures["cpu_tone_s"] = seconds["tone"]
    figures["cpu_floor_s"] = seconds["floor"]
    return figures


def main():
    return report("thd_transistors", lambda: run(work_dir()))


if __name__ == "__main__":
    sys.exit(main())
