import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def run_module(module, *arguments):
    """Figures that a post step prints as 'name = value', each name once, from a run in the project."""
    result = subprocess.run([sys.executable, "-m", module, *map(str, arguments)], cwd=ROOT, capture_output=True,
                            text=True)
    assert result.returncode == 0, result.stderr
    figures = {}
    for line in result.stdout.splitlines():
        name, equals, value = line.partition(" = ")
        assert equals and name not in figures, line
        figures[name] = float(value)
    return figures


def fails_without_figures(main, arguments, capsys, says):
    """main(arguments) exits non-zero, prints no figure and says why on stderr."""
    assert main([str(argument) for argument in arguments]) != 0
    captured = capsys.readouterr()
    assert not [line for line in captured.out.splitlines() if "=" in line]
    assert says in captured.err
