# =============================================================================
# benchdata.py   bench data files and printed figures for the tests
# =============================================================================


def write_columns(path, scale, columns):
    """An ngspice wrdata file: the scale ahead of every column."""
    with open(path, "w") as handle:
        for index, point in enumerate(scale):
            handle.write(" ".join(f"{point:.12e} {column[index]:.12e}" for column in columns) + "\n")


def figures(capsys):
    """The 'name = value' lines that a post printed."""
    values = {}
    for line in capsys.readouterr().out.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            values[name] = float(value)
    return values
