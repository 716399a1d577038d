import os
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from kayem import lane, measure, spice
from kayem.stimulus import UI, nrz_pwl, pwl_text

STEP_PS = lane.CYCLE * 1e12 / 128

# DECK TIMING
# Each deck starts 1.25 ns into the PRBS7 stream, at bit 16. That is two 1.6 GHz periods, so
# the strobe, the dividers and the data keep their phases to one another, and the compared
# words hold the same bits as a deck run from the stream's start would hold after 2.5 ns.
# Windows are taken from half a nanosecond before the first compared word, 0.43 ns after reset
# ends. The registers can show their first captures after reset there, which the longer run
# had long passed, so a register's window can come out smaller than in a run from the start.
SKIPPED = 1.25e-9
FIRST_WORD = 2.5e-9 - SKIPPED
STOP = 5.0e-9 - SKIPPED
WORDS = 4                            # FIFO words compared at each code, 32 bits
LEAD = 0.5e-9                        # windows taken from this long before the first word
# At a 4 ps maximum step the code 0 deck's register windows moved by 0.4 ps or less and its
# FIFO setup by 0.54 ps against 2 ps, for half the Newton iterations. The clock path deck keeps
# the lane's step, since the data is placed from its p0.
STEP = "4p"

# flip_flop instances of the deserialiser: data net, clock net
RETIMING = {
    "retime0": ("s0", "p270"), "retime1": ("s1", "p270"), "retime2": ("s2", "p0"),
    "retime3": ("s3", "p90"), "retimem": ("sm", "p180"), "alignm": ("xdes.um", "p0"),
}
for k in range(4):
    RETIMING[f"first{k}"] = (f"xdes.u{k}", "rclk")
    RETIMING[f"second{k}"] = (f"xdes.u{k}", "xdes.rclkb")
RETIMING["firstm"] = ("xdes.ua", "rclk")
RETIMING["secondm"] = ("xdes.ua", "xdes.rclkb")


def deck(where, code, first_p0, nbias_mv):
    """The read path at one data code, with its input timed so that sampler 0 sits
    mid-bit, so that any error is the deserialiser's own."""
    vdd = where["vdd"]
    sample = first_p0 + code * STEP_PS * 1e-12
    skipped = round(SKIPPED / UI)
    stream = measure.prbs7(skipped + int(STOP / UI) + 4)
    bits = stream[skipped:]
    points = nrz_pwl(bits, 0.0, vdd, edge=20e-12, start=(sample - UI / 2) % UI)
    nets = sorted({net for pair in RETIMING.values() for net in pair} | {"rclk"})
    probes = [f"v(xrp.{net})" if net != "rclk" else "v(rclk)" for net in nets]
    probes += ["v(rclkq)"] + lane.FIFO_BITS
    body = f"""
{lane.READ_PARENTS}

{lane.supply_and_reset()}
{lane.strobe_sources()}
Xstrobe dqs_p dqs_n vdd rstb i q ib qb vdd 0 strobe_receiver

* data at the pad from a 50 ohm POD source, terminated by the driver's pull-up
Vdata data_src 0 {pwl_text(points)}
Rdata data_src pad 50
Xpad pad vdd 0 pad
Rhold vdd data_high 1k
Xdriver data_high vdd 0 0 0 0 vdd 0 0 0 0 0 0 pad vdd vdd 0 driver

Vcal cal 0 0
{lane.code_sources("vc", "vc", 15, 5)}
{lane.code_sources("tc", "tc", 16, 5)}
{lane.code_sources("dc", "dc", code, 7)}
{lane.code_sources("mc", "mc", code, 7)}
Xrp pad cal vdd vdd vc0 vc1 vc2 vc3 vc4 tc0 tc1 tc2 tc3 tc4
+ dc0 dc1 dc2 dc3 dc4 dc5 dc6 mc0 mc1 mc2 mc3 mc4 mc5 mc6 i q ib qb rstb
+ r0 r1 r2 r3 r4 r5 r6 r7 rm0 rm1 rclk rclkq vdd vdd vdd vdd 0 read_path
{lane.fifo_loads()}

.ic v(xrp.xrx.vref)={0.525 * vdd / 0.7:.4f}
{lane.tail_gate_ic({"nbias_mv": nbias_mv}, "xrp.xrx.xpre")}
{lane.SOLVER}
.save {' '.join(probes)}
.tran {STEP} {STOP:.4e} uic
{lane.save(f"code{code}.txt", probes)}
"""
    return spice.with_corner(f"deserialiser at data code {code}", body, where["header"], where["netlist"]), bits, probes


def clock_deck(where):
    """p0's first rising edge after 0.9 ns at data code 0, on the lane's clock path without the
    TX clock and the serialiser, which the turn does not read. Only its phase within a UI places
    the data, and at tt it came two periods before the edge after 1.5 ns to within 1 fs."""
    vdd = where["vdd"]
    loads = "\n".join(line for line in lane.clock_loads().splitlines() if not line.startswith(("Xser ", "Csq ")))
    body = f"""
.include circuits/parent/strobe_receiver.sp
.include circuits/parent/interpolator.sp
.include circuits/parent/deserialiser.sp

{lane.supply_and_reset()}
{lane.strobe_sources()}
Xstrobe dqs_p dqs_n vdd rstb i q ib qb vdd 0 strobe_receiver
Xpi i q ib qb 0 0 0 0 0 0 0 vdd p0 p90 p180 p270 vdd 0 interpolator
Xpim i q ib qb 0 0 0 0 0 0 0 vdd m0 m90 m180 m270 vdd 0 interpolator
{loads}
{lane.SOLVER}
.control
tran {lane.STEP} 1.4n uic
meas tran first_p0 when v(p0)={vdd / 2:.6g} rise=1 from=0.9n
.endc
.end
"""
    return spice.with_corner("clock path timing", body, where["header"], where["netlist"])


def bias_deck(where):
    """nbias at the operating point of the bias, the Vref DAC at code 15 and the preamp with
    its input at Vref, as the frontend bench reads it, for the preamp's tail gate."""
    body = f"""
Vsupply vdd 0 {{vdd}}
Venable en 0 {{vdd}}
Vcal cal 0 0
{lane.code_sources("vc", "vc", 15, 5)}
Xbias en nbias pbias vdd 0 bias
Xdac vc0 vc1 vc2 vc3 vc4 en vref vdd 0 vref_dac
Xpreamp vref vref cal en nbias outp outn vdd 0 preamp
Cw_nbias nbias 0 {{cwire*cfactor}}
Cw_pbias pbias 0 {{cwire*cfactor}}
Cw_vref vref 0 {{cwire*cfactor}}
Cw_outp outp 0 {{2*cwire*cfactor}}
Cw_outn outn 0 {{2*cwire*cfactor}}
.control
op
let nbias_mv = 1000*v(nbias)
echo "nbias_mv = $&nbias_mv"
.endc
.end
"""
    return spice.with_corner("bias operating point", body, where["header"], where["netlist"])


def margins(t, waves, vdd, after):
    """Smallest setup and hold windows of every deserialiser register after a time."""
    worst = {}
    for name, (data, clock) in RETIMING.items():
        data_wave = waves[f"v(xrp.{data})"]
        clock_wave = waves["v(rclk)"] if clock == "rclk" else waves[f"v(xrp.{clock})"]
        changes = np.sort(np.concatenate([lane.crossings(t, data_wave, vdd / 2, rising)
                                          for rising in (True, False)]))
        edges = lane.crossings(t, clock_wave, vdd / 2)
        edges = edges[edges > after]
        if edges.size == 0:
            raise spice.SimulationError(f"{clock} never rises after {after:.3g} s")
        setup = hold = np.inf
        for edge in edges:
            before = changes[changes < edge]
            later = changes[changes > edge]
            if before.size:
                setup = min(setup, edge - before[-1])
            if later.size:
                hold = min(hold, later[0] - edge)
        worst[name] = min(setup, hold)
    return worst


def compared_words(edges, table, first, words=WORDS):
    """The FIFO edges and data bits of the first words written after a time."""
    keep = np.nonzero(edges > first)[0][:words]
    if keep.size < words:
        raise spice.SimulationError(f"{keep.size} FIFO words after {first * 1e9:.3g} ns, {words} wanted")
    return edges[keep], table[keep, :8].reshape(-1)


def run_code(where, code, first_p0, nbias_mv):
    text, bits, probes = deck(where, code, first_p0, nbias_mv)
    spice.run(text, where["folder"], f"code{code}")
    t, waves = spice.read_table(where["folder"] / f"code{code}.txt", probes)
    edges, table = lane.words_at(t, waves, where["vdd"])
    edges, received = compared_words(edges, table, FIRST_WORD)
    errors, compared, _ = measure.compare(received, bits[:lane.PERIOD])
    fifo = lane.fifo_margins(t, waves, edges, where["vdd"])
    found = margins(t, waves, where["vdd"], FIRST_WORD - LEAD)
    return code, errors, compared, found, fifo


def main():
    where = lane.corner()
    where["folder"].mkdir(parents=True, exist_ok=True)
    chosen = os.environ.get("KAYEM_CODES", "")
    if chosen == "all":
        codes = list(range(128))
    elif chosen:
        codes = [int(code) for code in chosen.split(",")]
    else:
        codes = list(range(0, 128, 8))
    # the clock path's timing, and nbias for the preamp's tail gate
    with ThreadPoolExecutor(2) as pool:
        logs = list(pool.map(lambda job: spice.run(job[1], where["folder"], job[0]),
                             [("clock_path", clock_deck(where)),
                              ("bias", bias_deck(where))]))
    first_p0 = spice.require(spice.figures(logs[0]), ["first_p0"], "clock_path")[0]
    nbias_mv = spice.require(spice.figures(logs[1]), ["nbias_mv"], "bias")[0]
    # every code at once: spice.run holds each to a free core
    with ThreadPoolExecutor(len(codes)) as pool:
        results = list(pool.map(lambda code: run_code(where, code, first_p0, nbias_mv), codes))

    worst_margin = worst_setup = worst_hold = np.inf
    errors_total = bits_total = 0
    for code, errors, compared, found, (setup, hold) in results:
        name = min(found, key=found.get)
        print(f"code {code:3d}: errors {errors} of {compared}, worst window {found[name] * 1e12:.1f} ps at {name},"
              f" FIFO setup {setup * 1e12:.1f} ps, hold {hold * 1e12:.1f} ps")
        worst_margin = min(worst_margin, found[name])
        worst_setup = min(worst_setup, setup)
        worst_hold = min(worst_hold, hold)
        errors_total += errors
        bits_total += compared
    print(f"des_turn_codes = {len(codes)}")
    print(f"des_turn_errors = {errors_total}")
    print(f"des_turn_bits = {bits_total}")
    print(f"des_turn_margin_ps = {worst_margin * 1e12:.4g}")
    print(f"fifo_setup_ps = {worst_setup * 1e12:.4g}")
    print(f"fifo_hold_ps = {worst_hold * 1e12:.4g}")
    print(f"cpu_s = {spice.cpu_seconds():.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
