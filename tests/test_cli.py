import pytest

from roblen import cli


def test_no_arguments_prints_usage_and_fails(capsys):
    assert cli.main([]) == 2
    output = capsys.readouterr()
    assert "usage: roblen" in output.out + output.err


@pytest.mark.parametrize("flag", ["--help", "-h"])
def test_help_lists_commands(flag, capsys):
    assert cli.main([flag]) == 0
    text = capsys.readouterr().out
    assert "usage: roblen" in text
    assert "build" in text and "extract" in text
    assert "{bench,build,check,crossings,datasheet,extract,mc,show,size,study}" in text and "show:" in text and "size:" in text and "study:" in text


@pytest.mark.parametrize("command", ["frobnicate", "--verbose", "Build"])
def test_unknown_command_is_refused(command, capsys):
    assert cli.main([command]) == 2
    error = capsys.readouterr().err
    assert f"unknown command {command!r}" in error
    assert "usage: roblen" in error


def test_build_passes_its_arguments(tmp_path, capsys):
    assert cli.main(["build", "--out", str(tmp_path / "out"), "--kit", "nokit"]) == 2
    assert "roblen build: kit 'nokit'" in capsys.readouterr().err


def test_show_passes_its_arguments(tmp_path, capsys):
    assert cli.main(["show", "guardring", "-o", str(tmp_path / "out.png"), "--width", "63"]) == 2
    assert capsys.readouterr().err == "roblen show: argument --width: 63 pixels is outside 64 to 8000\n"


@pytest.mark.parametrize("command", ["build", "extract", "size"])
def test_interrupt_gives_one_line_and_130(command, capsys, monkeypatch):
    def stopped(arguments):
        raise KeyboardInterrupt

    monkeypatch.setitem(cli.COMMANDS, command, (stopped, cli.COMMANDS[command][1]))
    assert cli.main([command, "--anything"]) == 130
    output = capsys.readouterr()
    assert output.err == f"roblen {command}: interrupted\n" and output.out == ""
