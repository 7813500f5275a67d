import numpy as np

from alacortexamp import gmid


def test_pmos_weak_inversion(tmp_path):
    rows = gmid.run_sweep("sg13_lv_pmos", "tt", lengths=(1.0,), folder=str(tmp_path / "run"))
    vgs = np.array([row["vgs_v"] for row in rows])
    ratio = np.array([row["gm_id"] for row in rows])
    current = np.array([row["id_a"] for row in rows])
    assert np.all(np.diff(vgs) > 0)
    assert np.all(np.diff(current) > 0)

    # Weak inversion, 10 nA in W = 10 um: well below the threshold of about 0.36 V
    weak = int(np.argmin(np.abs(current - 10e-9)))
    assert 20 < ratio[weak] < 35
    assert vgs[weak] < 0.3

    strong = vgs > vgs[weak] + 0.05
    assert np.all(np.diff(ratio[strong]) < 0)
    assert ratio[np.argmin(np.abs(vgs - 0.8))] < 8

    gmid.write_csv(tmp_path / "sg13_lv_pmos_tt.csv", rows)
    point = gmid.lookup("sg13_lv_pmos", "tt", 1.0, 20, folder=str(tmp_path))
    assert 1e-7 < point["id_w_a_per_um"] < 1e-6
    assert point["gm_gds"] > 20
    assert 2 < point["cgg_ff_per_um2"] < 20
