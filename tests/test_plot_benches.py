"""Datasheet plot script on synthetic run folders"""

import numpy as np
import pytest

from plot_benches import describe_run, main

TAU = 100e-9


def write_step_run(folder, columns=("o1p", "o1n", "ph2", "rst")):
    """Run folder as signoff sim writes it for the step bench, with a single-pole step."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text("* run at tt, 1.8 V, 27 C\n.end\n")
    (folder / "cells.spice").write_text("* The cells of bench step\n* int1, extracted by Magic\n* int2\n")
    time = np.linspace(0, 4e-6, 4001)
    waves = {
        "o1p": 0.9 + np.where(time < 1.5e-6, 0.0, 0.2 * (1 - np.exp(-(time - 1.5e-6) / TAU))),
        "ph2": np.where((time > 1.5e-6) & (time < 3.5e-6), 1.8, 0.0),
        "rst": np.where(time < 1e-6, 1.8, 0.0),
    }
    waves["o1n"] = 1.8 - waves["o1p"]
    rows = [" time " + " ".join(columns)]
    for index, moment in enumerate(time):
        rows.append(" ".join(f"{value:.10e}" for value in [moment] + [waves[name][index] for name in columns]))
    (folder / "step.txt").write_text("\n".join(rows) + "\n")
    return folder


def test_missing_folder_fails(tmp_path):
    with pytest.raises(SystemExit, match="run folder .* is missing"):
        main(["step", str(tmp_path / "absent"), str(tmp_path / "step.png")])


def test_missing_file_fails(tmp_path):
    folder = write_step_run(tmp_path / "run")
    (folder / "step.txt").unlink()
    with pytest.raises(SystemExit, match="step.txt: no such file"):
        main(["step", str(folder), str(tmp_path / "step.png")])


def test_missing_column_fails(tmp_path):
    folder = write_step_run(tmp_path / "run", columns=("o1p", "o1n", "ph2"))
    with pytest.raises(SystemExit, match="no column rst"):
        main(["step", str(folder), str(tmp_path / "step.png")])


def test_step_is_drawn_with_the_settling_time(tmp_path, capsys):
    folder = write_step_run(tmp_path / "run")
    output = tmp_path / "step.png"
    main(["step", str(folder), str(output)])
    assert output.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
    text = capsys.readouterr().out
    assert "t_settle_us = 0.6" in text
    assert "wrote" in text


def test_figure_unlike_post_log_fails(tmp_path):
    folder = write_step_run(tmp_path / "run")
    (folder / "post.log").write_text("step_v = 0.4\nt_settle_us = 1.5\n")
    with pytest.raises(SystemExit, match="post.log has"):
        main(["step", str(folder), str(tmp_path / "step.png")])


def test_title_names_each_cell_by_its_view_once(tmp_path):
    folder = tmp_path / "run"
    folder.mkdir()
    (folder / "run.sp").write_text("* run at tt, 1.8 V, 27 C\n.end\n")
    (folder / "cells.spice").write_text("* The cells of bench wakeup\n* ibias, extracted by the project\n* ibias\n"
                                        "* int1, extracted by the project\n* int1\n* seqbuf\n")
    corner, title = describe_run(folder)
    assert corner == "tt"
    assert "ibias, int1 extracted; seqbuf schematic" in title


def test_spectrum_title_names_the_runs_views_and_fails_without_them(tmp_path, monkeypatch):
    import plot_spectrum

    folder = tmp_path / "sine"
    folder.mkdir()
    levels = np.sign(np.sin(2 * np.pi * 3 * np.arange(2048) / 2048) + 0.01)
    (folder / "bits.txt").write_text("".join("1" if level > 0 else "0" for level in levels))
    monkeypatch.setattr("sys.argv", ["plot_spectrum.py", str(folder), str(tmp_path / "spectrum.png")])
    with pytest.raises(SystemExit, match="run.sp: no such file"):
        plot_spectrum.main()
    (folder / "run.sp").write_text("* run at ss_hot, 1.7 V, 85 C\n.end\n")
    (folder / "cells.spice").write_text("* The cells of bench sine\n* int1, extracted by the project\n* int1\n* seqbuf\n")
    titles = []
    monkeypatch.setattr(plot_spectrum, "draw", lambda axis, levels, tone, title: titles.append(title) or 80.0)
    plot_spectrum.main()
    assert titles[0].startswith("Transistors at ss_hot, int1 extracted; seqbuf schematic\n2048 cycles")
    assert (tmp_path / "spectrum.png").is_file()
