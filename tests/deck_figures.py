import re


def printed_figures(log):
    """Every 'name = value' line of an ngspice log, as {name: [values in order]}."""
    figures = {}
    for name, value in re.findall(r"^(\w+) = (\S+)$", log, re.M):
        figures.setdefault(name, []).append(float(value))
    return figures
