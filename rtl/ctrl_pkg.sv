// tinrail controller state

package ctrl_pkg;

  localparam int FINE   = 48;
  localparam int COARSE = 80;
  localparam int RATIO  = 8;      // coarse unit over fine unit: 7.84-7.91 at VSD 0.3 V over corners
  localparam int TW     = 11;     // time stamps, clocks
  localparam int RW     = 16;     // residual count
  localparam int START_WINDOW = 200;   // clocks after release in which the target ramps

  typedef enum logic [1:0] {SIDE_IN, SIDE_LO, SIDE_HI} side_t;
  typedef enum logic [1:0] {BURST_OFF, BURST_LEARN, BURST_LOCK} burst_t;
  typedef enum logic [1:0] {DIR_NONE, DIR_UP, DIR_DOWN} dir_t;

  // Loop law
  typedef struct packed {
    logic [6:0]         coarse;
    logic [5:0]         fine;
    logic [1:0]         frac;          // quarters of a fine unit, carried by one more unit on
    logic [1:0]         dither;        // that share of the clocks (first-order noise shaping)
    logic signed [7:0]  kick;          // kick, or the charge taken back after a run
    side_t              side;
    side_t              last_out;      // side of the last excursion
    logic [4:0]         calm;          // clocks since it ended
    logic [3:0]         run;
    logic [1:0]         holdoff;
    logic               running;
    logic               run_up;
    logic [6:0]         step;          // fine units a clock in a run
    logic [2:0]         tick;
    logic signed [11:0] first;         // the array's level when the excursion began
    logic signed [21:0] sum;           // the excursion's levels above its first
    logic signed [21:0] sum_seen;
    logic [9:0]         clocks;
    logic signed [7:0]  bleed;
    logic [2:0]         bleeding;
    logic               starting;
    logic               crossed;       // VOUT has met the ramping target once
    logic [8:0]         start_count;
    logic [4:0]         start_step;
    logic [2:0]         start_tick;
  } loop_t;

  // Slew-rate detector and burst mode
  typedef struct packed {
    logic [2:0]           sr_clock;
    logic signed [7:0]    sr_acc;
    logic [2:0]           quiet;
    logic                 flagged;     // the last interval was a transient
    logic signed [RW-1:0] res;         // the loop law's own count, whatever burst mode moves
    logic [TW-1:0]        now;
    burst_t               burst;
    dir_t                 dir;
    logic signed [RW-1:0] ext_hi;
    logic signed [RW-1:0] ext_lo;
    logic signed [RW-1:0] lvl_hi;
    logic signed [RW-1:0] lvl_lo;
    logic [TW-1:0]        t_hi;        // first and last clock at the extreme
    logic [TW-1:0]        t_hi_end;
    logic [TW-1:0]        t_lo;
    logic [TW-1:0]        t_lo_end;
    logic [TW-1:0]        t_turn;
    logic [TW-1:0]        idle;
    logic [1:0]           turns;
    logic                 have_fall;
    logic                 have_rise;
    logic [TW-1:0]        t_fall;      // count rising, VIN falling
    logic [TW-1:0]        t_rise;
    logic [5:0]           seg_n;
    logic [5:0]           q_bst;
    logic [5:0]           seg_step;
    logic                 seg_up;
    logic [TW-1:0]        seg_time;
    logic [TW-1:0]        seg_len;
    logic [TW+7:0]        seg_acc;
    logic signed [RW-1:0] base;        // quarter units: the count taken over by the segment
    logic signed [25:0]   sum_first;   // the count and the segment together over each half ramp
    logic signed [25:0]   sum_second;
    logic signed [25:0]   sum_last;    // ... and its mean over the whole last ramp
    logic                 have_last;   // a ramp, and a whole one, summed since LOCK
    logic                 have_full;
    logic signed [1:0]    last_shift;
  } burst_state_t;

endpackage
