import subprocess
from pathlib import Path

LIBNGSPICE = Path(__file__).resolve().parent.parent / ".ci" / "libngspice"


def find_libngspice(**environment):
    return subprocess.run([str(LIBNGSPICE)], env={"PATH": "/usr/bin:/bin", **environment}, capture_output=True,
                          text=True, check=False)


def test_found_without_sbin_on_path():
    found = find_libngspice()
    assert found.returncode == 0, found.stderr
    assert Path(found.stdout.strip()).name.startswith("libngspice.so")


def test_found_in_a_folder_without_ldconfig(tmp_path):
    (tmp_path / "libngspice.so.0").touch()
    found = find_libngspice(LIBNGSPICE_LDCONFIG="", LIBNGSPICE_FOLDERS=str(tmp_path))
    assert found.returncode == 0, found.stderr
    assert found.stdout == f"{tmp_path}/libngspice.so.0\n"


def test_missing_names_what_was_looked_for(tmp_path):
    ldconfig = tmp_path / "ldconfig"
    found = find_libngspice(LIBNGSPICE_LDCONFIG=str(ldconfig), LIBNGSPICE_FOLDERS=str(tmp_path))
    assert found.returncode == 1
    assert found.stdout == ""
    assert "libngspice is not installed" in found.stderr
    assert f"looked for libngspice.so* in: {tmp_path}\n" in found.stderr
    assert f"asked ldconfig -p at: {ldconfig} (absent)\n" in found.stderr
