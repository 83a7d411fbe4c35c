from rfmeas import bench


def test_stored_node_names_follow_the_netlist(tmp_path, monkeypatch):
    flat = tmp_path / "flat.spice"
    flat.write_text(".subckt rf_column SO VSS\nX0 xcell0_q xcell0_qb VSS VSS sg13_lv_nmos w=0.3u l=0.13u\n.ends\n")
    schematic = tmp_path / "schematic.spice"
    schematic.write_text(".subckt rf_column SO VSS\nXCELL0 RBL WBL rf_bitcell\n.ends\n")
    monkeypatch.setenv("SIGNOFF_NETLIST", str(flat))
    assert bench.cell_node(3, 4, "qb", "xcore.") == "xcore.xcol3.xcell4_qb"
    monkeypatch.setenv("SIGNOFF_NETLIST", str(schematic))
    assert bench.cell_node(3, 4, "qb", "xcore.") == "xcore.xcol3.xcell4.qb"
    monkeypatch.delenv("SIGNOFF_NETLIST")
    assert bench.cell_node(0, 15, "q") == "xcol0.xcell15.q"
