import json
import subprocess

from roblen import provenance


def test_record_names_the_command_and_the_commit(tmp_path):
    assert provenance.main(["--command", "make eye", "--out", str(tmp_path / "run.json")]) == 0
    record = json.loads((tmp_path / "run.json").read_text())
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=provenance.ROOT, capture_output=True,
                          text=True).stdout.strip()
    assert record["command"] == "make eye" and record["commit"].startswith(head)


def test_tree_outside_git_fails_in_one_line(tmp_path, capsys, monkeypatch):
    monkeypatch.setattr(provenance, "ROOT", tmp_path)
    monkeypatch.setattr(provenance.commit, "__defaults__", (tmp_path,))
    assert provenance.main(["--command", "x", "--out", str(tmp_path / "run.json")]) == 1
    error = capsys.readouterr().err
    assert error.startswith("roblen provenance: git cannot name the commit") and error.count("\n") == 1
    assert not (tmp_path / "run.json").exists()


def test_changed_tree_is_marked(tmp_path):
    subprocess.run(["git", "init", "-q", str(tmp_path)], check=True)
    (tmp_path / "a").write_text("a\n")
    subprocess.run(["git", "-C", str(tmp_path), "add", "a"], check=True)
    subprocess.run(["git", "-C", str(tmp_path), "-c", "user.name=t", "-c", "user.email=t@t", "commit", "-qm", "a"],
                   check=True)
    assert " + changes" not in provenance.commit(tmp_path)
    (tmp_path / "a").write_text("b\n")
    assert provenance.commit(tmp_path).endswith(" + changes")
