# Figure and progress lines

import math


def figure_text(value):
    if math.isnan(value):
        return "nan"
    return repr(float(f"{value:.6g}"))


def print_figure(name, value):
    print(f"{name} = {figure_text(value)}", flush=True)


def say(text):
    # Keep '=' out because the sign-off tool reads such lines as figures
    if "=" in text:
        raise ValueError(f"progress line holds '=': {text!r}")
    print(text, flush=True)
