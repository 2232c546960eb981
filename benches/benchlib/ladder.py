# ---------------------------------------------------------------------------
# ladder.py  response of the output chain at rotation harmonics
# ---------------------------------------------------------------------------

import numpy as np

from . import loopgain, spice

HARMONICS  = 60            # of the rotation frequency
ROTATION_HZ = spice.CLOCK_HZ / 3
LEG_A      = 2.6e-6        # the TOP leg's design current

# String ends and the replica leg's bias, near the core's operating point
STRING_LEVELS = {"A": 0.70, "B": 0.70, "E8": 0.64}


def deck(env, code=spice.MID_CODE):
    """The string, selector, ladder and buffer, with an AC current into TOP.

    The rotation steps the TOP leg's current, so the staircase starts as a
    current into TOP and reaches the ladder through the string's own
    resistance below the tap and the selector, with every wiring capacitance
    of the drawn cells. The buffer takes GP from a replica leg.
    """
    taps = " ".join(f"T{k}" for k in range(64))
    bits = " ".join(f"TRIM[{bit}]" for bit in range(spice.TRIM_BITS))
    return "\n".join([
        f"* output chain at code {code}",
        f".include {env['header']}",
        f".include {env['netlist']}",
        ".param vsupply={vdd}",
        "vdd VDD 0 {vsupply}",
        *spice.trim_sources(code),
        *(f"v{name.lower()} {name} 0 dc {level}" for name, level in STRING_LEVELS.items()),
        f"itop 0 TOP dc {LEG_A} ac 1",
        f"xstring A B E8 TOP {taps} 0 tanrota_rstring",
        f"xtrim {taps} {bits} TAP VDD 0 tanrota_trim",
        "xfilter TAP VREF 0 tanrota_filter",
        "xgu gpu GP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=25 l=12 ad=7.25 as=7.25 pd=50.58 ps=50.58",
        "xgl GP GP gpu VDD sky130_fd_pr__pfet_01v8_lvt w=25 l=12 ad=7.25 as=7.25 pd=50.58 ps=50.58",
        f"igp GP 0 {LEG_A}",
        "xbuffer VREF VREFB VREFB BUF_EN GP VDD 0 tanrota_buffer",
        spice.load_line(),
        *spice.buffer_lines(),
    ])


def response(env, name="ladder", code=spice.MID_CODE):
    """{"vref": H, "vrefb": H}, the gain from TAP at harmonics 1 to HARMONICS."""
    stop = HARMONICS * ROTATION_HZ
    spice.run(env, name, deck(env, code),
              f"op\nac lin {HARMONICS} {ROTATION_HZ:.10g} {stop:.10g}\n"
              f"wrdata {name}.txt v(TAP) v(VREF) v(VREFB)")
    data = loopgain.read_ac(env["folder"] / f"{name}.txt", ["tap", "vref", "vrefb"])
    expected = ROTATION_HZ * np.arange(1, HARMONICS + 1)
    if data["frequency"].shape != expected.shape or not np.allclose(data["frequency"], expected, rtol=1e-6):
        raise spice.SimulationError(f"{name}: the AC points are not the rotation harmonics")
    if np.any(data["tap"] == 0):
        raise spice.SimulationError(f"{name}: no signal at TAP")
    return {"vref": data["vref"] / data["tap"], "vrefb": data["vrefb"] / data["tap"]}
