use hfo::char::deck::Point;
use hfo::char::reduce::{load_json, Limit};
use hfo::char::{check_limit_settle, limit_points, LIMIT_SETTLE_EDGES};
use std::path::Path;

/// The limit runs that make left, each point against its own slower edge.
#[test]
fn every_limit_run_of_the_build_settles_for_four_slower_edges() {
    let build = Path::new("build");
    let plan = hfo::plan::Plan::load(Path::new("cells/plan.toml")).unwrap();
    let drawn: Vec<_> = plan.cell.iter().filter(|cell| cell.drawn).collect();
    assert!(!drawn.is_empty(), "the plan has no drawn cell");
    for cell in drawn {
        let folder = hfo::paths::limit_folder(build, &cell.name);
        let points: Vec<Point> = load_json(&folder.join("points.json"), "a list of characterisation points").unwrap();
        assert_eq!(points, limit_points(cell.drive), "{}: not the limit run of {}; run make", folder.display(), cell.name);
        let limit: Limit = load_json(&folder.join("limit.json"), "a limit result").unwrap();
        check_limit_settle(&points, &limit.slower_transition_ns).unwrap_or_else(|error| panic!("{}: {error:#}", folder.display()));
        let fewest = points.iter().zip(&limit.slower_transition_ns).map(|(point, slower)| point.settle_ns / slower).fold(f64::INFINITY, f64::min);
        println!("{}: the fewest edges of settling are {fewest:.2}, against {LIMIT_SETTLE_EDGES}", cell.name);
    }
}
