"""Running the measurement command line in a test and reading the figures it prints."""
import re

from livmix_meas import cli

FIGURE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*) = (\S+)$")


def run(capsys, argv):
    """cli.main(argv) with pytest's capsys: (exit status, stdout, stderr)."""
    rc = cli.main(argv)
    out, err = capsys.readouterr()
    return rc, out, err


def figures(out):
    """{name: value} of the figure lines; every line of out must be one."""
    lines = out.splitlines()
    assert all(FIGURE.match(ln) for ln in lines), out
    return {FIGURE.match(ln).group(1): float(FIGURE.match(ln).group(2)) for ln in lines}
