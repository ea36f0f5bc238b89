"""Figure of the wakeup bench: on's rising edge to within 1 dB of the settled power, worst rail."""

from harko import measure
from harko.post.common import load, main
from harko.post.slots import crossing

SETTLED = (160e-9, 200e-9)
FLOOR_DBM = -20.0   # far under any code-15 carrier, far over a driver that does not switch


def figures(plot):
    result = {}
    t = plot["time"]
    on = plot["v(on_low)"]
    rise = crossing(t, on, 0.5 * on.max(), "rise")
    times = []
    for rail in ("low", "high"):
        output = plot[f"v(rf_out_{rail})"]
        final = measure.carrier_amplitude(t, output, *SETTLED)
        result[f"pout_{rail}_dbm"] = measure.dbm(final)
        # a driver that never switches settles at once, so its wake-up time would read as met
        if measure.dbm(final) < FLOOR_DBM:
            raise ValueError(f"rf_out_{rail} settles at {measure.dbm(final):.1f} dBm: no carrier to time")
        centres, amplitudes = measure.envelope(t, output)
        wake = measure.settle_time(centres, amplitudes, rise, final, 1.0, until=SETTLED[1])
        result[f"t_wake_{rail}_ns"] = wake * 1e9
        times.append(wake * 1e9)
    result["t_wake_ns"] = measure.worst(times, "max")
    return result


def body():
    for name, value in figures(load("wakeup.raw")).items():
        measure.emit(name, value)


if __name__ == "__main__":
    main(body)
