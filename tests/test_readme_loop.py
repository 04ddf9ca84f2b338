"""The README's loop for a designer's own cell, run as written: build, check, extract, simulate."""
import os
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SECTION = "## Your own cell"


def readme_commands(text):
    """The first indented block of the README's section, one command a line."""
    if SECTION not in text:
        raise ValueError(f"README.md has no section '{SECTION}'")
    body = text.split(SECTION, 1)[1].split("\n## ", 1)[0]
    commands, started = [], False
    for line in body.splitlines():
        if line.startswith("    ") and line.strip():
            commands.append(line.strip())
            started = True
        elif started:
            break
    if not commands:
        raise ValueError(f"README.md section '{SECTION}' has no indented commands")
    return commands


def figure(output, name):
    found = re.findall(rf"^{name}\s*=\s*([-+0-9.eE]+)\s*$", output, flags=re.M)
    if len(found) != 1:
        raise ValueError(f"the bench printed {len(found)} values of {name}")
    return float(found[0])


def test_readme_commands_are_read():
    commands = readme_commands((ROOT / "README.md").read_text())
    assert commands[0].startswith("python3 -m sudyn.cli build ")
    assert any(command.startswith("signoff extract ") for command in commands)
    assert "ngspice" in commands[-1]


@pytest.mark.parametrize("text", ["# sudyn\n", f"{SECTION}\n\nno commands here\n\n## Next\n"])
def test_readme_without_the_loop_fails(text):
    with pytest.raises(ValueError):
        readme_commands(text)


@pytest.mark.parametrize("output", ["", "a0_rise_y_rise_ps = 1\na0_rise_y_rise_ps = 2\n", "a0_rise_y_rise_ps = n/a\n"])
def test_bench_output_without_one_delay_fails(output):
    with pytest.raises(ValueError):
        figure(output, "a0_rise_y_rise_ps")


def test_readme_loop_runs_as_written(tmp_path):
    commands = readme_commands((ROOT / "README.md").read_text())
    script = ["set -e"]
    for number, command in enumerate(commands):
        script += [f"printf '@@ {number} %s\\n' \"$(date +%s.%N)\"", command]
    script.append(f"printf '@@ {len(commands)} %s\\n' \"$(date +%s.%N)\"")
    # a shell with PDK set for another kit: the README's ngspice command must set its own
    env = {**os.environ, "PDK": "nokit", "OMP_NUM_THREADS": "1"}
    run = subprocess.run(["bash", "-c", "\n".join(script)], cwd=ROOT, env=env, capture_output=True, text=True,
                         timeout=900)
    marks = [(int(n), float(t)) for n, t in re.findall(r"^@@ (\d+) ([0-9.]+)$", run.stdout, flags=re.M)]
    failed = len(marks) - 1
    assert run.returncode == 0 and failed == len(commands), (
        f"README command {failed + 1} failed: {commands[min(failed, len(commands) - 1)]}\n"
        f"{run.stdout[-3000:]}\n{run.stderr[-3000:]}")
    for check in ("drc", "lvs", "pex", "lef"):
        assert re.search(rf"^PASS\s+{check}\b", run.stdout, flags=re.M), f"signoff did not pass {check}"
    rise, fall = figure(run.stdout, "a0_rise_y_rise_ps"), figure(run.stdout, "clk_fall_y_fall_ps")
    # the footless OR8 at 5 fF switches in tens of picoseconds; a missed edge gives nanoseconds or nothing
    assert 20 < rise < 500 and 20 < fall < 1000, (rise, fall)
    for n, t in marks[:-1]:
        print(f"README loop: {marks[n + 1][1] - t:6.1f} s  {commands[n]}")
