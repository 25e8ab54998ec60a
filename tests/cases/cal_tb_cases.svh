// Written by tools/cal_cases.py from appiqo.calibration; do not edit.
localparam int EXPECTED_TARGET = 478;
localparam int CASE_COUNT = 7;

task automatic load_case(input int index);
    case (index)
        0: begin
            case_name = "design";
            case_f0_mhz = 678.400000;
            case_step_mhz = 3.400000;
            case_drift_mhz = 1.500000;
            case_gaps = 1000;
            case_gap_ns = 7200.0;
            case_band = 1;
            case_sar_low = 64;
            case_sar_high = 64;
        end
        1: begin
            case_name = "step_4p4";
            case_f0_mhz = 579.400000;
            case_step_mhz = 4.400000;
            case_drift_mhz = -1.500000;
            case_gaps = 1000;
            case_gap_ns = 7200.0;
            case_band = 1;
            case_sar_low = 72;
            case_sar_high = 72;
        end
        2: begin
            case_name = "step_4p83";
            case_f0_mhz = 621.880000;
            case_step_mhz = 4.830000;
            case_drift_mhz = 1.500000;
            case_gaps = 1000;
            case_gap_ns = 7200.0;
            case_band = 1;
            case_sar_low = 56;
            case_sar_high = 57;
        end
        3: begin
            case_name = "step_6";
            case_f0_mhz = 483.400000;
            case_step_mhz = 6.000000;
            case_drift_mhz = -1.500000;
            case_gaps = 1000;
            case_gap_ns = 7200.0;
            case_band = 1;
            case_sar_low = 68;
            case_sar_high = 69;
        end
        4: begin
            case_name = "slow_ring";
            case_f0_mhz = 337.900000;
            case_step_mhz = 4.200000;
            case_drift_mhz = 0.000000;
            case_gaps = 50;
            case_gap_ns = 7200.0;
            case_band = 0;
            case_sar_low = 127;
            case_sar_high = 127;
        end
        5: begin
            case_name = "fast_ring";
            case_f0_mhz = 921.700000;
            case_step_mhz = 4.200000;
            case_drift_mhz = 0.000000;
            case_gaps = 50;
            case_gap_ns = 7200.0;
            case_band = 0;
            case_sar_low = 0;
            case_sar_high = 0;
        end
        6: begin
            case_name = "short_gaps";
            case_f0_mhz = 625.200000;
            case_step_mhz = 4.200000;
            case_drift_mhz = 0.000000;
            case_gaps = 50;
            case_gap_ns = 2000.0;
            case_band = 0;
            case_sar_low = 64;
            case_sar_high = 64;
        end
        default: $fatal(1, "no case %0d", index);
    endcase
endtask
