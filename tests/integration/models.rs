//! The model set (src/models.rs): our fast include list gives the same results as the
//! kit's full `.lib` corner wrapper it stands in for, and the comparison sees a different
//! model set (the damaged case). The measurements behind docs/models.md are in
//! benches/measure/models.rs.
use crate::model_probe::{largest_relative_difference, probe};
use gatelabs::charz::corner::{Corner, Process};
use gatelabs::models::{kit_library_line, model_lines, spice_models, ModelSet, CHOSEN};

#[test]
fn fast_model_lines_equal_the_kits_corner_wrapper_and_a_different_set_is_seen() {
    assert_eq!(CHOSEN, ModelSet::Continuous);
    for corner in [Corner::typical(), Corner::new(Process::Ss, -40.0)] {
        let tag = corner.name();
        let (ours, ours_s) = probe(&spice_models(&corner), &corner, &format!("models/{tag}/ours"));
        let (kit, kit_s) = probe(&kit_library_line(CHOSEN, corner.process), &corner, &format!("models/{tag}/kit"));
        let same = largest_relative_difference(&ours, &kit);
        println!("{tag}: fast lines {ours_s:.2} s, kit wrapper {kit_s:.2} s, largest difference {same:.2e}");
        assert!(same < 1e-6, "{tag}: fast model lines differ from the kit wrapper by {same}: {ours:?} vs {kit:?}");
        // Damaged: the other model set must be seen as different.
        let (other, _) = probe(&model_lines(ModelSet::MicroBinned, &corner), &corner, &format!("models/{tag}/other"));
        let differ = largest_relative_difference(&other, &kit);
        println!("{tag}: micro-binned differs by up to {:.1} %", 100.0 * differ);
        assert!(differ > 0.01, "{tag}: the micro-binned set was not told apart ({differ})");
    }
}
