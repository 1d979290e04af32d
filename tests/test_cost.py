import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

BURN = "import time\nend = time.process_time() + 0.4\nwhile time.process_time() < end:\n    pass\n"


def test_the_cpu_line_counts_a_child_and_comes_on_a_failing_exit():
    script = ("import subprocess, sys\n"
              f"sys.path.insert(0, {ROOT!r})\n"
              "from lane import cost\n"
              "cost.print_at_exit()\n"
              f"subprocess.run([sys.executable, '-c', {BURN!r}], check=True)\n"
              "raise SystemExit('bench failed')\n")
    run = subprocess.run([sys.executable, "-c", script], capture_output=True, text=True)
    assert run.returncode == 1
    found = re.findall(r"^process_cpu_s = ([0-9.]+)$", run.stdout, re.M)
    assert len(found) == 1
    assert 0.4 <= float(found[0]) < 3.0


def test_the_deck_line_is_the_ngspice_process_own_cpu(tmp_path):
    deck = tmp_path / "burn.sp"
    deck.write_text("cpu line\nv1 a 0 sin(0 1 1meg)\nr1 a b 1k\nc1 b 0 1n\n.control\ntran 1n 300u\n"
                    f"shell sh {ROOT}/benches/cpu_seconds.sh\n.endc\n.end\n")
    process = subprocess.Popen(["ngspice", "-b", str(deck)], stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                               text=True, cwd=tmp_path)
    output = process.stdout.read()
    _, status, usage = os.wait4(process.pid, 0)
    assert status == 0
    found = re.findall(r"deck_cpu_s = ([0-9.]+)", output)
    assert len(found) == 1
    spent = usage.ru_utime + usage.ru_stime
    assert spent > 0.5
    assert abs(float(found[0]) - spent) < 0.1 + 0.05 * spent


def test_the_deck_line_fails_outside_ngspice():
    run = subprocess.run(["sh", f"{ROOT}/benches/cpu_seconds.sh"], capture_output=True, text=True)
    assert run.returncode != 0
    assert "deck_cpu_s" not in run.stdout
