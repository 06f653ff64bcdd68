# ==============================================================================
# rxbench.py  Receiver front end, LNA and mixer, two-tone transient
# ==============================================================================

import math
import os
import re
import sys
from pathlib import Path

import scipy.constants

from ophrys import baseband, post
from ophrys.instrument import InstrumentError, emf_peak, run_ngspice
from ophrys.modelbench import BenchError, environment

LO_HZ = 2.4325e9
TONES_HZ = (2.440e9, 2.445e9)
TONE_DBM = -25.0
SOURCE_OHM = 100.0
LOAD_OHM = 10e3
T0 = 290.0

# 100 ns to settle, then 400 ns holding whole periods of every tone, product
# and the LO on a 2.5 MHz grid
START = 100e-9
STOP = 500e-9

DECK_NAME = "receiver.sp"
REFERENCE_NAME = "reference.cir"
LOG_NAME = "receiver.log"
RECORD_NAME = "receiver.txt"
NOISE_NAME = "noise_twoport.txt"

PRINTED = ("best_code", "gain_ref_db", "switch_ohm", "tran_points")


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

def reference_deck(header, netlist, root, shift):
    """The LNA into its model load, trimmed, with a probe of the mixer's switches."""
    return "\n".join([
        "ophrys-tank LNA into the mixer model",
        f".include {header}",
        f".include {netlist}",
        f".include {root / 'cells' / 'ophrys_tank.spice'}",
        f".include {root / 'benches' / 'fixture.spice'}",
        f".include {root / 'benches' / 'load.spice'}",
        ".options sparse",
        f".include {root / 'benches' / 'trim_sweep.spice'}",
        "",
        "* Switch probe: phases 0 and 180 held closed, so bbip and bbin meet",
        "* through two paths of two switches, R_sw in all",
        "Xprobe  vdd vdd vdd 0 vdd 0 probe_ip probe_in probe_qp probe_qn 0 vdd 0",
        "+       ophrys_mixer",
        "Vprobe_ip  probe_ip  0  0.5",
        "Vprobe_in  probe_in  0  0.51",
        "Rprobe_qp  probe_qp  probe_ip  10k",
        "Rprobe_qn  probe_qn  probe_ip  10k",
        "",
        ".control",
        f"ac lin 1 {TONES_HZ[0] + shift:.10g} {TONES_HZ[0] + shift:.10g}",
        "let gain_ref_db = db(mag((v(outp) - v(outn)) / (v(inp) - v(inn))))",
        "print gain_ref_db",
        "op",
        "let switch_ohm = 0.01 / abs(i(Vprobe_in))",
        "print switch_ohm",
        "",
        "* Two-port noise, the model load quiet",
        "alterparam mixer_noisy = 0",
        "reset",
        "noise v(outp, outn) vsig lin 3 2.43g 2.45g",
        "setplot previous",
        f"wrdata {NOISE_NAME} inoise_spectrum",
        "set code_pick = $&best_code",
        ".endc",
        ".end",
        "",
    ])


def receiver_deck(header, netlist, root, amplitude, shift):
    """The LNA into the mixer and the next stage, two tones at the input."""
    return "\n".join([
        "ophrys-tank receiver front end",
        f".include {header}",
        f".include {netlist}",
        f".include {root / 'cells' / 'ophrys_tank.spice'}",
        f".include {root / 'benches' / 'fixture.spice'}",
        f".include {root / 'benches' / 'baseband.spice'}",
        f".param tone_amp={amplitude:.6g}",
        "",
        "Xmix    outp outn lo0 lo90 lo180 lo270 bbip bbin bbqp bbqn mpd vddlo 0",
        "+       ophrys_mixer",
        "Rmpd    dmpd  mpd  1k",
        "Vmpd    dmpd  0    0",
        "",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        f"source {REFERENCE_NAME}",
        "",
        "* Back to the receiver, loaded first, at the code the trim chose",
        "setcirc 2",
        "alterparam code = $code_pick",
        f"alterparam lo_freq = {LO_HZ + shift:.10g}",
        f"alterparam tone1_freq = {TONES_HZ[0] + shift:.10g}",
        f"alterparam tone2_freq = {TONES_HZ[1] + shift:.10g}",
        "reset",
        "save inp inn outp outn bbip bbin bbqp bbqn srcp srcn i(Vddlo)",
        f"tran 10p {STOP * 1e9:g}n 0",
        "let vin = v(inp) - v(inn)",
        "let vlna = v(outp) - v(outn)",
        "let vi = v(bbip) - v(bbin)",
        "let vq = v(bbqp) - v(bbqn)",
        "let vant = v(srcp) - v(srcn)",
        "let ilo = -i(Vddlo)",
        f"wrdata {RECORD_NAME} vin vlna vi vq vant ilo",
        "let tran_points = length(time)",
        "print tran_points",
        ".endc",
        ".end",
        "",
    ])


def printed_values(log):
    values = {}
    for name in PRINTED:
        found = re.findall(rf"^{name}\s*=\s*(\S+)", log, re.MULTILINE)
        if not found:
            raise BenchError(f"{name} was not printed")
        try:
            values[name] = float(found[-1])
        except ValueError:
            raise BenchError(f"{name} printed as '{found[-1]}'") from None
        if not math.isfinite(values[name]):
            raise BenchError(f"{name} printed as '{found[-1]}'")
    return values


# ------------------------------------------------------------------------------
# Noise estimate
# ------------------------------------------------------------------------------

def noise_figure(lna_nf_db, switch_ohm, gain_db, temp_c):
    """Receiver noise figure from the LNA's two-port figure and the switches.

    Each baseband node carries 4kT (R_L || 2 R_sw), two of them on each of
    I and Q, referred to the source EMF through the gain from the EMF to I.
    """
    node_ohm = 1 / (1 / LOAD_OHM + 1 / (2 * switch_ohm))
    gain = 10 ** (gain_db / 20) * 0.5
    kelvin = temp_c + scipy.constants.zero_Celsius
    added = node_ohm * kelvin / (SOURCE_OHM * T0 * gain**2)
    return 10 * math.log10(10 ** (lna_nf_db / 10) + added), added


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

def main():
    try:
        header = Path(environment("SIGNOFF_HEADER")).resolve()
        netlist = Path(environment("SIGNOFF_NETLIST")).resolve()
        run_dir = Path(environment("SIGNOFF_DIR"))
        vdd = float(environment("SIGNOFF_VDD"))
        temp_c = float(environment("SIGNOFF_TEMP"))
        root = Path.cwd().resolve()

        # The whole channel, LO and tones, moves by shift for the band curve
        shift = float(os.environ.get("SIGNOFF_SHIFT", "0"))

        amplitude = emf_peak(TONE_DBM)
        (run_dir / REFERENCE_NAME).write_text(reference_deck(header, netlist, root, shift))
        (run_dir / DECK_NAME).write_text(receiver_deck(header, netlist, root, amplitude, shift))
        log = run_ngspice(run_dir, DECK_NAME, LOG_NAME, None)
        values = printed_values(log)

        figures = baseband.measure_receiver(
            run_dir / RECORD_NAME, LO_HZ + shift, *(tone + shift for tone in TONES_HZ), TONE_DBM, START, STOP, vdd,
            values["gain_ref_db"], SOURCE_OHM)
        lna_nf = post.measure_nf(run_dir / NOISE_NAME, SOURCE_OHM, T0, 2.44e9)["nf_db"]
    except (BenchError, InstrumentError, post.PostError, ValueError) as error:
        print(f"rxbench: {error}", file=sys.stderr)
        return 1

    # The receiver's figure gathers the gain from the EMF, half the pin gain
    # under match
    nf_db, added = noise_figure(lna_nf, values["switch_ohm"], figures["gain_i_db"], temp_c)
    figures.update({
        "code": values["best_code"],
        "lna_ref_db": values["gain_ref_db"],
        "switch_ohm": values["switch_ohm"],
        "lna_nf_db": lna_nf,
        "switch_noise_factor": added,
        "nf_estimate_db": nf_db,
        "tran_points": values["tran_points"],
    })
    for name, value in figures.items():
        print(f"{name} = {value:.7g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
