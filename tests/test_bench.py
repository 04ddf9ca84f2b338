from pathlib import Path

from sudyn import bench

CASES = Path(__file__).resolve().parent / "cases" / "generator"


def test_bench_times_a_build_and_reports_a_failure(capsys):
    assert bench.main([f"{CASES / 'case_inv.cdl'}:single", f"{CASES / 'garbled.cdl'}:single"]) == 0
    lines = capsys.readouterr().out.splitlines()
    inv = next(line for line in lines if line.startswith("case_inv"))
    garbled = next(line for line in lines if line.startswith("garbled"))
    assert float(inv.split()[3]) > 0 and "built" in inv
    assert "failed" in garbled and "garbled.cdl:3" in garbled


def test_bench_reports_the_size_of_a_folded_build(capsys):
    assert bench.main([f"{CASES / 'fold_wide.cdl'}:single"]) == 0
    (line,) = [line for line in capsys.readouterr().out.splitlines() if line.startswith("fold_wide")]
    assert "built: fold_wide: 2.88 x 3.78 um" in line


def test_bench_refuses_a_garbled_job():
    assert bench.main(["case_inv.cdl"]) == 2
    assert bench.main([f"{CASES / 'case_inv.cdl'}:triple"]) == 2
