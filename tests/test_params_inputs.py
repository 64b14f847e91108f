"""Parameter files tied to the inputs they came from"""

import pytest

from fundq import characterise
from fundq.spice import ROOT


def small_tree(root):
    (root / "circuits").mkdir(parents=True)
    (root / "benches").mkdir()
    (root / "circuits" / "slicer.sp").write_text("* slicer\n")
    (root / "benches" / "char_slicer.sp").write_text("char slicer\n")
    return root


def params_of(root, clean="clean"):
    digest, count = characterise.inputs_hash(root)
    return f"# generated\n# inputs sha256 {digest} over {count} files, tree {clean}\nvdd_v 0 0.7\n"


def test_a_file_of_the_same_inputs_passes(tmp_path):
    root = small_tree(tmp_path / "tree")
    (tmp_path / "p.txt").write_text(params_of(root))
    assert characterise.check_inputs(tmp_path / "p.txt", root) is True
    (tmp_path / "d.txt").write_text(params_of(root, "dirty"))
    assert characterise.check_inputs(tmp_path / "d.txt", root) is False


@pytest.mark.parametrize("change", ["edit", "add", "rename"])
def test_a_changed_input_fails(tmp_path, change):
    print(f"an input is changed by {change} after the file was written")
    root = small_tree(tmp_path / "tree")
    (tmp_path / "p.txt").write_text(params_of(root))
    if change == "edit":
        (root / "circuits" / "slicer.sp").write_text("* slicer, one fin wider\n")
    elif change == "add":
        (root / "circuits" / "div8.sp").write_text("* div8\n")
    else:
        (root / "circuits" / "slicer.sp").rename(root / "circuits" / "slicer2.sp")
    with pytest.raises(characterise.CharacterisationError, match="other inputs"):
        characterise.check_inputs(tmp_path / "p.txt", root)


def test_a_file_without_its_inputs_fails(tmp_path):
    root = small_tree(tmp_path / "tree")
    (tmp_path / "p.txt").write_text("# generated\nvdd_v 0 0.7\n")
    with pytest.raises(characterise.CharacterisationError, match="records no hash"):
        characterise.check_inputs(tmp_path / "p.txt", root)


@pytest.mark.parametrize("corner", ["tt", "ss", "ff"])
def test_committed_parameters_match_the_tree(corner):
    path = ROOT / "model" / "params" / f"{corner}.txt"
    print(f"{path.name}: its inputs against the tree")
    assert characterise.check_inputs(path) is True
