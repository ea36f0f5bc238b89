"""Figures of the vcasc_start bench: start-up of the cascode bias from en with a dead reservoir."""

from harko import measure
from harko.post.common import load, main
from harko.post.slots import crossing
from harko.post.vcasc import STARTED, mean, settle_time


def figures(plot):
    t = plot["time"]
    vcasc = plot["v(vcasc)"]
    en = plot["v(en)"]
    high = float(en.max())

    start_edge = crossing(t, en, 0.5 * high, "rise")
    started = mean(t, vcasc, *STARTED)
    current = -plot["i(vbias_sup)"]
    return {
        "t_start_ns": settle_time(t, vcasc, start_edge, started, STARTED[1]) * 1e9,
        "vcasc_started_v": started,
        "start_ua": mean(t, current, *STARTED) * 1e6,
    }


def body():
    for name, value in figures(load("vcasc_start.raw")).items():
        measure.emit(name, value)


if __name__ == "__main__":
    main(body)
