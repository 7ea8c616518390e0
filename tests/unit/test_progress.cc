#include <gtest/gtest.h>

#include "spice/progress.h"

using namespace idelcalc::spice;

// three decks of two cells, finished out of order: 10 transients in 20 s make 2 s a transient, and
// with two jobs the 50 transients left take 2 * 50 / 2 = 50 s
TEST(Progress, CountsPerCellAndEstimateFromMeasuredTransients) {
  Progress progress;
  progress.start({"round 2", {"nokit_a", "nokit_a", "nokit_b"}, {10, 20, 30}}, 3);
  EXPECT_EQ(progress.finish(0, false, 20, 2),
            "nokit_a round 2: decks 1 done, 1 left; transients 10 done, 20 left; about 50 s left in the stage");
  EXPECT_DOUBLE_EQ(progress.seconds_per_transient(), 2);

  // a cache hit moves the counts but not the rate
  EXPECT_EQ(progress.finish(2, true, 0.01, 2),
            "nokit_b round 2: decks 1 done, 0 left; transients 30 done, 0 left; cache hit; about 20 s left in the stage");
  EXPECT_DOUBLE_EQ(progress.seconds_per_transient(), 2);

  // 30 s more for 20 transients: 50 s over 30 transients; nothing is left, so no estimate
  EXPECT_EQ(progress.finish(1, false, 30, 2), "nokit_a round 2: decks 2 done, 0 left; transients 30 done, 0 left");
  EXPECT_DOUBLE_EQ(progress.seconds_per_transient(), 50.0 / 30);

  // the rate carries into the next stage: 5/3 s a transient, 120 left, one job, 200 s
  progress.start({"round 3", {"nokit_b", "nokit_b"}, {120, 30}}, 2);
  EXPECT_EQ(progress.finish(1, true, 0, 1),
            "nokit_b round 3: decks 1 done, 1 left; transients 30 done, 120 left; cache hit; about 3 min left in the stage");
}

// no estimate before a deck with transients has been simulated, whatever came from the cache
TEST(Progress, NoEstimateBeforeTheFirstSimulatedDeck) {
  Progress progress;
  progress.start({"truth table", {"nokit_a", "nokit_b"}, {0, 0}}, 2);
  EXPECT_EQ(progress.finish(1, false, 3, 2), "nokit_b truth table: decks 1 done, 0 left");
  EXPECT_EQ(progress.seconds_per_transient(), 0);

  progress.start({"round 1", {"nokit_a", "nokit_a"}, {49, 49}}, 2);
  EXPECT_EQ(progress.finish(0, true, 0, 2), "nokit_a round 1: decks 1 done, 1 left; transients 49 done, 49 left; cache hit");
  EXPECT_EQ(progress.seconds_per_transient(), 0);
}

// decks without a cell or stage, as the chain decks come, still count down
TEST(Progress, UnnamedDecks) {
  Progress progress;
  progress.start({}, 2);
  EXPECT_EQ(progress.finish(1, false, 1, 2), "decks 1 done, 1 left");
  EXPECT_EQ(progress.finish(0, true, 1, 2), "decks 2 done, 0 left; cache hit");
}

TEST(Progress, RoughDurationAtEachLimit) {
  EXPECT_EQ(rough_duration(0), "0 s");
  EXPECT_EQ(rough_duration(119.4), "119 s");
  EXPECT_EQ(rough_duration(120), "2 min");
  EXPECT_EQ(rough_duration(7199), "120 min");
  EXPECT_EQ(rough_duration(7200), "2 h 0 min");
  EXPECT_EQ(rough_duration(9000), "2 h 30 min");
}
