// Test input: stand-in parameters with unequal values, not from any block run
`define DARTER_CORNER "test"
localparam real VDD_V = 1.2;
localparam real VDDA_V = 1.1;
localparam real T_CLK_READY_NS = 0.61;
localparam real T_READY_WL_NS = 0.23;
localparam real T_TRACK_ONSET_NS = 0.04;
localparam real T_BL_ONSET_NS = 0.03;
localparam real I_CELL_DIFF_UA = 25;
localparam real I_CELL_SAME_UA = 20;
localparam real I_TRACK_DIFF_UA = 20;
localparam real I_TRACK_SAME_UA = 16;
localparam real C_BL_FF = 21;
localparam real C_TBL_FF = 20;
localparam real V_TRIP_V = 0.7;
localparam real T_TRIP_SE_NS = 0.05;
localparam real T_TRIP_WL_NS = 0.12;
localparam real T_SE_Q_NS = 0.3;
localparam real T_WRITE_PULSE_NS = 0.45;
localparam real T_RESTORE_NS = 0.7;
localparam real E_FRONT_PJ = 0.5;
localparam real E_CONTROL_READ_PJ = 0.9;
localparam real E_CONTROL_WRITE_PJ = 1.1;
localparam real E_IDLE_PJ = 0.03;
localparam real E_Q_FLIP_PJ = 0.02;
localparam real E_PIN_TOGGLE_PJ = 0.004;
