from benchtools import run_bench


def test_drawn_sense_of_the_section_costs_against_reversed(extracted_section, tmp_path):
    # The in-section coupling of the drawn sense loses to the reversed sense (the term linear in k).
    # k = 0 need not lie between them, because the term in k squared can outweigh it.
    netlist, table = extracted_section
    result, figures = run_bench(tmp_path, "coupling", "lcsection", netlist, table, "--vg", "0.6", kit=True)
    assert result.returncode == 0, result.stderr
    assert figures["s21_20g_db"] < figures["s21_20g_reversed_db"] - 1e-3
    assert abs(figures["coupling_delta_db"]) > 1e-3 and abs(figures["reversed_delta_db"]) > 1e-4
