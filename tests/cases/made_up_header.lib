/* Made-up Liberty header for tests, not from the kit; it lacks input_threshold_pct_rise. */
library ("kavth_test_header") {
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    input_threshold_pct_fall : 50.000000000;
    output_threshold_pct_fall : 50.000000000;
    output_threshold_pct_rise : 50.000000000;
    slew_derate_from_library : 1.0000000000;
    slew_lower_threshold_pct_fall : 20.000000000;
    slew_lower_threshold_pct_rise : 20.000000000;
    slew_upper_threshold_pct_fall : 80.000000000;
    slew_upper_threshold_pct_rise : 80.000000000;
    cell ("kavth_test_cell") {
        area : 1.0;
    }
}
