library ("case_tt_025C_1v20") {
    /* Small header with a curved driver waveform */
    define(driver_model, library, string);
    technology ("cmos");
    delay_model : "table_lookup";
    time_unit : "1ps";
    voltage_unit : "1V";
    current_unit : "1uA";
    leakage_power_unit : "1pW";
    pulling_resistance_unit : "1ohm";
    capacitive_load_unit (1, ff);
    default_max_transition : 900;
    default_operating_conditions : "case_tt";
    operating_conditions ("case_tt") {
        voltage : 1.2;
        process : 1;
        temperature : 25;
        tree_type : balanced_tree
    }
    normalized_driver_waveform ("case_waveform_template") {
        driver_waveform_name : "curved";
        index_1 ("20, 100, 400");
        index_2 ("0, 0.25, 0.5, 0.75, 1");
        values ("0, 10, 18, 27, 40", \
                "0, 45, 90, 140, 200", \
                "0, 150, 330, 520, 750");
    }
    voltage_map ("VDD", 1.2);
    voltage_map ("VSS", 0);
    driver_model : "curved";
    in_place_swap_mode : "match_footprint";
    input_threshold_pct_rise : 50;
    input_threshold_pct_fall : 50;
    output_threshold_pct_rise : 50;
    output_threshold_pct_fall : 50;
    slew_lower_threshold_pct_rise : 10;
    slew_lower_threshold_pct_fall : 30;
    slew_upper_threshold_pct_rise : 90;
    slew_derate_from_library : 0.5;
    nom_process : 1;
    nom_temperature : 25;
    nom_voltage : 1.2;
    cell ("case_inv_1") {
        area : 1.0;
    }
}
