// Controller constants
// The phase-domain model reads this file too (nowdroop/controller.py), so that the
// sequencer's timing and the band table exist once.
package pll_ctrl_pkg;

  // reference and division ratio
  localparam int unsigned RefMhz = 250;
  localparam int unsigned RatioMin = 12;
  localparam int unsigned RatioMax = 18;
  localparam int unsigned RatioReset = 16;

  // start-up: bias and precharge, then binary band search over three bits
  localparam int unsigned PrechargeCycles = 250;
  localparam int unsigned BandBits = 3;
  localparam int unsigned BandSettleCycles = 32;
  localparam int unsigned BandCountCycles = 64;

  // warm restart: a stored band's one count at vmid may read this far below the window, because
  // adjacent bands sit about 1.6% apart there, one count of 64
  localparam int unsigned BandTrialSlack = 1;

  // lock detection on fb counts over reference windows
  localparam int unsigned LockWindowCycles = 64;
  localparam int unsigned LockWindows = 4;
  localparam int unsigned LockTolerance = 1;
  localparam int unsigned UnlockDifference = 2;

  // acquisition that never locks restarts the search
  localparam int unsigned AcquireTimeoutCycles = 4096;

  // loss and return of the reference; the Gray count crosses into fb_clk through RefSyncStages flops
  localparam int unsigned RefSyncStages = 2;
  localparam int unsigned RefLossFbCycles = 4;
  localparam int unsigned RefReturnCycles = 256;

  // modulator crossing and sensitivity calibration
  // slew outlasts the slowest plate crossing, 4.1 us to 98% of the swing at ss
  localparam int unsigned SlewCycles = 1250;
  localparam int unsigned CalWindowCycles = 4096;
  localparam int unsigned SensCodes = 15;
  localparam int unsigned SensCodeReset = 0;
  localparam int unsigned TrimBits = 6;
  localparam int unsigned CalFilterLimit = 2;

  // phase code of the modulator's local supply filters, calibrated with the sensitivity code
  // A round of the walk from the settled code steps at most once along the code, the phase code
  // and the ridge, so 12 rounds cover the few codes that the best code drifts over the phase
  // range, twice over.
  localparam int unsigned PhaseBits = 2;
  localparam int unsigned PhaseRoundLimit = 12;

  // pump current code for each band, (icode + 1) x 7.5 uA
  localparam int unsigned IcodeReset = 4;
  localparam logic [2:0] IcodeTable [8] = '{3'd4, 3'd4, 3'd4, 3'd4, 3'd4, 3'd4, 3'd4, 3'd4};

endpackage
