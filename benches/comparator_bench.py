"""Comparator and cal_mux fixture driven through one interactive ngspice process."""

import sys
from pathlib import Path

from offset_search import Ngspice, environment_value, level, trim_bits

PERIOD_NS = 100
FIRST_EDGE_NS = 10
SAMPLE_AFTER_EDGE_NS = 40
PAUSE_AFTER_EDGE_NS = 65
RUNNING_STOP = "200u"
VREF = 1.2
RAIL_DROP = 0.08
TRAN_STEP = "0.1n"

DECK = """\
{title}
.include "{header}"
.include "{netlist}"
.option num_threads=1

.param vddl={{vdd-{drop}}}

* supplies
VDDL vddl 0 {{vddl}}
VREF vrefsrc 0 {vref}
RREF vrefsrc vref 1k

* INP - INN is set on the tap source and reaches INP through cal_mux with CAL low
VTAP tapsrc 0 {vref}
RTAP tapsrc tap 1k
VCAL calsrc 0 {{vddl}}
RCAL calsrc cal 1k

* clock on VDDL levels, 1 ns edges behind 100 ohm
VCLK clksrc 0 PULSE(0 {{vddl}} {first_edge}n 1n 1n {high}n {period}n)
RCLK clksrc clk 100

* trim code
{trim_sources}

XMUX vddl 0 tap vref cal inp inn cal_mux
XDUT vddl 0 clk inp inn trim6 trim5 trim4 trim3 trim2 trim1 trim0 cmp comparator
XLOAD cmp 0 0 vddl vddl cmpbuf sky130_fd_sc_hd__buf_1

.end
"""


def write_deck(folder, title):
    """Deck around the signoff header and netlist, written into the run folder."""
    trim_sources = "\n".join(
        f"VTRIM{bit} trimsrc{bit} 0 0\nRTRIM{bit} trimsrc{bit} trim{bit} 1k" for bit in range(6, -1, -1))
    text = DECK.format(
        title=title, header=environment_value("SIGNOFF_HEADER"), netlist=environment_value("SIGNOFF_NETLIST"),
        drop=RAIL_DROP, vref=VREF, first_edge=FIRST_EDGE_NS, high=PERIOD_NS / 2 - 1, period=PERIOD_NS,
        trim_sources=trim_sources)
    deck = Path(folder) / "comparator_fixture.sp"
    deck.write_text(text)
    return deck


def sample_times_ns(count, settle=0):
    """Times at which CMP is read for count decisions that follow settle unread ones, and the stop time."""
    if count < 1 or settle < 0:
        raise ValueError(f"bad decision count {count!r} or settling count {settle!r}")
    times = [FIRST_EDGE_NS + index * PERIOD_NS + SAMPLE_AFTER_EDGE_NS for index in range(settle, settle + count)]
    return times, times[-1] + 5


class Fixture:
    """Sets trim code, CAL and input on the running deck and reads CMP decisions.

    With settle > 0 that many decisions are taken and not read at the start of every transient. The
    first decision after the operating point is taken before the inputs have carried any kickback, and
    its trip point can sit a few tenths of a millivolt from that of the decisions that follow, which
    are the ones the loop and the search see.
    """

    def __init__(self, folder, title, settle=0):
        self.folder = Path(folder)
        self.vddl = float(environment_value("SIGNOFF_VDD")) - RAIL_DROP
        self.session = Ngspice(write_deck(self.folder, title), self.folder)
        self.settle = settle
        self.runs = 0

    def set_code(self, sign, magnitude):
        for bit, value in zip(range(6, -1, -1), trim_bits(sign, magnitude)):
            self.session.command(f"alter vtrim{bit} dc = {value * self.vddl:.6f}")

    def set_cal(self, on):
        self.session.command(f"alter vcal dc = {self.vddl if on else 0.0:.6f}")

    def set_input(self, difference):
        self.session.command(f"alter vtap dc = {VREF + difference:.9f}")

    def decisions(self, count):
        """CMP after each of count rising clock edges, from a fresh transient, after the settling edges."""
        times, stop = sample_times_ns(count, self.settle)
        self.session.tran(TRAN_STEP, f"{stop}n")
        self.runs += 1
        samples = []
        for index, at in enumerate(times):
            samples.append(level(self.session.measure(f"cmp{index}", f"find v(cmp) at={at}n"), self.vddl))
        self.session.command("destroy all")
        return samples

    def decide_code(self, sign, magnitude):
        """Three decisions at a trim code with CAL high."""
        self.set_code(sign, magnitude)
        return self.decisions(3)

    def decide_input(self, difference):
        """CMP at the first read edge with INP - INN = difference, CAL low."""
        self.set_input(difference)
        return self.decisions(1)[0]

    def start_running(self):
        """Starts the one transient that the running decisions share.

        The first decision after the operating point is taken and not read. Inputs and trim code are
        changed while the transient is paused in the reset half of a clock period, 65 ns after its
        rising edge, so each decision follows the one before as it does in the calibration loop.
        """
        self.edge = 0
        self.session.command("save v(cmp)")
        self.session.run_until(running_pause_ns(0) * 1e-9, f"{TRAN_STEP} {RUNNING_STOP}")
        self.runs += 1

    def decide_running(self, difference):
        """CMP at the next rising edge of the running transient, with INP - INN = difference."""
        self.set_input(difference)
        self.edge += 1
        self.session.run_until(running_pause_ns(self.edge) * 1e-9)
        read = FIRST_EDGE_NS + self.edge * PERIOD_NS + SAMPLE_AFTER_EDGE_NS
        return level(self.session.measure("decision", f"find v(cmp) at={read}n"), self.vddl)

    def close(self):
        self.session.close()


def running_pause_ns(edge):
    """Pause of the running transient after the decision at rising edge number edge."""
    if edge < 0:
        raise ValueError(f"bad edge number {edge!r}")
    return FIRST_EDGE_NS + edge * PERIOD_NS + PAUSE_AFTER_EDGE_NS


def fail(message):
    print(f"error: {message}", file=sys.stderr)
    sys.exit(1)
