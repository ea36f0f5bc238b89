"""Figure of the wakeup bench: on's rising edge to within 1 dB of the settled power, worst rail."""

from harko import measure
from harko.post.common import load, main
from harko.post.slots import crossing

SETTLED = (250e-9, 300e-9)


def figures(plot):
    result = {}
    t = plot["time"]
    on = plot["v(on_low)"]
    rise = crossing(t, on, 0.5 * on.max(), "rise")
    times = []
    for rail in ("low", "high"):
        output = plot[f"v(rf_out_{rail})"]
        final = measure.carrier_amplitude(t, output, *SETTLED)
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
