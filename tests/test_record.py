import importlib.util
from pathlib import Path

spec = importlib.util.spec_from_file_location("record", Path(__file__).resolve().parent.parent / "sweeps" / "record.py")
record = importlib.util.module_from_spec(spec)
spec.loader.exec_module(record)


def test_a_section_is_replaced_and_the_others_kept():
    document = "# Title\n\nintro\n\n## Corner crossings\n\nold\n\n## Start from a rail\n\nkept\n"
    document = record.replace_section(document, "Corner crossings", "## Corner crossings\n\nnew\n\n")
    assert "old" not in document and "new" in document and "kept" in document
    assert document.index("new") < document.index("kept")
    document = record.replace_section(document, "Slow supply ramp", "## Slow supply ramp\n\nadded\n")
    assert document.endswith("## Slow supply ramp\n\nadded\n") and document.count("## ") == 3


def test_every_sweep_names_a_document_and_a_configuration():
    for name, (target, heading, about, config, benches, corners, samples) in record.SWEEPS.items():
        assert target.startswith("doc/") and (record.ROOT / config).is_file()
        assert benches.split() and corners.split(",") and samples.isdigit()


def test_each_document_keeps_its_own_title():
    assert record.TITLES["curves.md"] == "Recorded curves"
    for target, *_ in record.SWEEPS.values():
        path = record.ROOT / target
        assert Path(target).name in record.TITLES
        if path.is_file():
            assert f"\n# {record.TITLES[path.name]}\n" in path.read_text()
