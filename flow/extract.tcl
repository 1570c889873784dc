read_db $::env(RESULTS)/6_final.odb

set rules $::env(PDK_ROOT)/$::env(PDK)/libs.tech/openlane
foreach corner {min nom max} {
    extract_parasitics -ext_model_file $rules/rules.openrcx.$::env(PDK).$corner.calibre
    write_spef $::env(OUT)/$corner.spef
}
