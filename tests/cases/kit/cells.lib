library (case_cells) {
    lu_table_template (delay_2x3) {
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
        index_1 ("1, 2");
        index_2 ("1, 2, 3");
    }
    lu_table_template (delay_swapped) {
        variable_1 : total_output_net_capacitance;
        variable_2 : input_net_transition;
    }
    cell ("case_inv_10") {
        pin (Y) { timing () { related_pin : "A";
            cell_rise (delay_2x3) {
                index_1 ("0.05, 0.5");
                index_2 ("0.002, 0.02, 0.2");
                values ("1, 2, 3", "4, 5, 6");
            }
        } }
    }
    cell ("case_inv_1") {
        pin (Y) { timing () { related_pin : "A";
            cell_fall (delay_2x3) {
                index_1 ("0.03, 0.3");
                index_2 ("0.001, 0.01, 0.1");
                values ("1, 2, 3", "4, 5, 6");
            }
            cell_rise (delay_2x3) {
                index_1 ("0.01, 0.1");
                index_2 ("0.001, 0.01, 0.1");
                values ("1, 2, 3", "4, 5, 6");
            }
        } }
    }
    cell (case_buf_1) {
        pin (X) { timing () {
            cell_rise (delay_swapped) {
                values ("1, 2", "3, 4", "5, 6");
                index_2 ("0.02, 0.2");
                index_1 ("0.001, 0.01, 0.1");
            }
        } }
    }
    cell (case_tie_1) {
        pin (HI) { direction : output; }
    }
    cell (case_and_1) {
        pin (X) { timing () {
            cell_rise (delay_2x3) {
                index_1 ("0.01, 0.1");
                values ("1, 2, 3", "4, 5, 6");
            }
        } }
    }
}
