import pytest

from batten_tiles.measure.impulse import error_lsb, main, read_outputs

UA = 1e-6


def write(path, references, samples, extra=""):
    lines = ["* kind period y"]
    lines += [f"reference {period} {value!r}" for period, value in enumerate(references, 1)]
    lines += [f"sample {period} {value!r}" for period, value in enumerate(samples, 1)]
    path.write_text("\n".join(lines) + "\n" + extra)
    return path


def test_error_by_hand(tmp_path):
    # period 3 settles 0.5 uA short, period 6 overshoots by 0.3 uA: 0.5 uA / 2 uA
    references = [120 * UA] * 8
    samples = [120 * UA] * 8
    samples[2] -= 0.5 * UA
    samples[5] += 0.3 * UA
    assert error_lsb(read_outputs(write(tmp_path / "a.dat", references, samples))) == pytest.approx(0.25)


@pytest.mark.parametrize("first, second", [(0.4, 1.2), (1.2, 0.4)])
def test_largest_in_either_order(tmp_path, first, second):
    samples = [120 * UA] * 8
    samples[0] += first * UA
    samples[7] -= second * UA
    path = write(tmp_path / "a.dat", [120 * UA] * 8, samples)
    assert error_lsb(read_outputs(path)) == pytest.approx(0.6)


@pytest.mark.parametrize("case", ["missing period", "twice", "garbled", "nan", "empty", "absent", "bad kind"])
def test_faults_fail(tmp_path, capsys, case):
    path = tmp_path / "a.dat"
    values = [120 * UA] * 8
    if case == "missing period":
        write(path, values, values)
        path.write_text("\n".join(line for line in path.read_text().splitlines() if line != f"sample 4 {values[3]!r}"))
    elif case == "twice":
        write(path, values, values, f"sample 4 {values[3]!r}\n")
    elif case == "garbled":
        write(path, values, values, "sample 4\n")
    elif case == "nan":
        write(path, values, values[:7] + [float("nan")])
    elif case == "empty":
        path.write_text("")
    elif case == "bad kind":
        write(path, values, values, "probe 4 1e-6\n")
    assert main([str(path)]) == 1
    assert "=" not in capsys.readouterr().out
