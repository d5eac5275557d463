from tools import cpu_table


def write_log(path, steps, seconds):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(f"Transient iterations = {3 * steps}\nTransient timepoints = {steps}\n"
                    f"Transient analysis time = {seconds}\nTransient load time = 0.1\n")


def test_costs_add_up_per_bench(tmp_path):
    write_log(tmp_path / "sens/tt/run.log", 1000, 2.0)
    write_log(tmp_path / "sens/fast_hot/run.log", 3000, 4.0)
    write_log(tmp_path / "pce/tt/decide_S6.log", 500, 1.0)
    (tmp_path / "pce/tt/command.log").write_text("no rusage here\n")
    found = cpu_table.costs(tmp_path)
    assert found["sens"] == (2, 4000, 6.0)
    assert found["pce"] == (1, 500, 1.0)


def test_missing_folder_fails(tmp_path, capsys):
    assert cpu_table.main([str(tmp_path / "absent")]) == 1
    assert "no folder" in capsys.readouterr().err


def test_table_prints_cost_per_step(tmp_path, capsys):
    write_log(tmp_path / "system/tt/run.log", 2000, 3.0)
    assert cpu_table.main([str(tmp_path)]) == 0
    assert "| system | 1 | 2000 | 3 | 1.50 |" in capsys.readouterr().out


def test_bench_without_rusage_fails(tmp_path, capsys):
    write_log(tmp_path / "system/tt/run.log", 2000, 3.0)
    (tmp_path / "clamp/tt").mkdir(parents=True)
    (tmp_path / "clamp/tt/run.log").write_text("t6_max_v = 2.6\n")
    (tmp_path / "clamp/tt/run.sp").write_text("clamp deck\n")
    assert cpu_table.main([str(tmp_path)]) == 1

    captured = capsys.readouterr()
    assert "| clamp | 0 | 0 | 0 | no rusage |" in captured.out
    assert "no rusage lines for clamp" in captured.err


def test_bench_without_a_deck_is_listed_and_passes(tmp_path, capsys):
    # The flow bench runs OpenROAD, not ngspice: its folder holds no deck and no rusage.
    write_log(tmp_path / "system/tt/run.log", 2000, 3.0)
    (tmp_path / "system/tt/run.sp").write_text("system deck\n")
    (tmp_path / "flow/tt").mkdir(parents=True)
    (tmp_path / "flow/tt/command.log").write_text("violations = 0\n")
    assert cpu_table.main([str(tmp_path)]) == 0
    assert "| flow | 0 | 0 | 0 | no ngspice deck |" in capsys.readouterr().out
