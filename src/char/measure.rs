//! Waveforms that ngspice writes with wrdata, and the crossings, slews and integrals read from them.

use crate::error::{Error, Result};

#[derive(Debug, Clone)]
pub struct Waveforms {
    pub path: String,
    names: Vec<String>,
    columns: Vec<Vec<f64>>,
}

/// Direction of a crossing.
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Edge {
    Rise,
    Fall,
}

impl Waveforms {
    pub fn load(path: &str) -> Result<Waveforms> {
        let text = std::fs::read_to_string(path).map_err(|e| Error::in_file(path, format!("cannot read: {e}")))?;
        Waveforms::parse(path, &text)
    }

    /// A wrdata file written with wr_singlescale and wr_vecnames: a header of names, then rows.
    pub fn parse(path: &str, text: &str) -> Result<Waveforms> {
        let mut lines = text.lines().enumerate().filter(|(_, line)| !line.trim().is_empty());
        let (_, header) = lines.next().ok_or_else(|| Error::in_file(path, "no waveforms"))?;
        let names: Vec<String> = header.split_whitespace().map(|name| name.to_lowercase()).collect();
        if names.first().map(String::as_str) != Some("time") {
            return Err(Error::at(path, 1, "the first column must be time"));
        }
        let mut columns = vec![Vec::new(); names.len()];
        for (index, line) in lines {
            let fields: Vec<&str> = line.split_whitespace().collect();
            if fields.len() != names.len() {
                return Err(Error::at(path, index + 1, format!("{} values for {} columns", fields.len(), names.len())));
            }
            for (column, field) in columns.iter_mut().zip(&fields) {
                let value: f64 = field
                    .parse()
                    .ok()
                    .filter(|value: &f64| value.is_finite())
                    .ok_or_else(|| Error::at(path, index + 1, format!("'{field}' is not a number")))?;
                column.push(value);
            }
        }
        if columns[0].len() < 2 {
            return Err(Error::in_file(path, "fewer than two samples"));
        }
        if columns[0].windows(2).any(|pair| pair[1] < pair[0]) {
            return Err(Error::in_file(path, "time runs backwards"));
        }
        Ok(Waveforms { path: path.to_string(), names, columns })
    }

    pub fn column(&self, name: &str) -> Result<&[f64]> {
        let wanted = name.to_lowercase();
        self.names
            .iter()
            .position(|found| *found == wanted)
            .map(|index| self.columns[index].as_slice())
            .ok_or_else(|| Error::in_file(&self.path, format!("no column {name}")))
    }

    pub fn time(&self) -> &[f64] {
        &self.columns[0]
    }

    /// Every crossing of `level` in the given direction between `from` and `to`.
    pub fn crossings(&self, values: &[f64], level: f64, edge: Edge, from: f64, to: f64) -> Vec<f64> {
        let time = self.time();
        let mut found = Vec::new();
        for index in 1..time.len() {
            if time[index] < from || time[index - 1] > to {
                continue;
            }
            let (before, after) = (values[index - 1] - level, values[index] - level);
            let crossed = match edge {
                Edge::Rise => before < 0.0 && after >= 0.0,
                Edge::Fall => before > 0.0 && after <= 0.0,
            };
            if crossed {
                let at = time[index - 1] + (time[index] - time[index - 1]) * before / (before - after);
                if at >= from && at <= to {
                    found.push(at);
                }
            }
        }
        found
    }

    /// The first crossing in the window.
    pub fn crossing(&self, values: &[f64], level: f64, edge: Edge, from: f64, to: f64) -> Option<f64> {
        self.crossings(values, level, edge, from, to).first().copied()
    }

    /// The last crossing in the window, for an output that may glitch before it settles.
    pub fn last_crossing(&self, values: &[f64], level: f64, edge: Edge, from: f64, to: f64) -> Option<f64> {
        self.crossings(values, level, edge, from, to).last().copied()
    }

    /// Trapezoidal integral of `values` from `from` to `to`, with the ends interpolated.
    pub fn integral(&self, values: &[f64], from: f64, to: f64) -> Result<f64> {
        let time = self.time();
        // the run's last sample is its stop time, which a sum of the same times may pass by a rounding
        let slack = 1e-6 * (time[time.len() - 1] - time[0]);
        if from < time[0] - slack || to > time[time.len() - 1] + slack || to <= from {
            return Err(Error::in_file(&self.path, format!("no samples for {from:.4e} to {to:.4e} s")));
        }
        let (from, to) = (from.max(time[0]), to.min(time[time.len() - 1]));
        let at = |t: f64| -> f64 {
            let index = time.partition_point(|sample| *sample < t).clamp(1, time.len() - 1);
            let (t0, t1) = (time[index - 1], time[index]);
            if t1 == t0 {
                values[index]
            } else {
                values[index - 1] + (values[index] - values[index - 1]) * (t - t0) / (t1 - t0)
            }
        };
        let mut points = vec![(from, at(from))];
        points.extend(time.iter().zip(values).filter(|(t, _)| **t > from && **t < to).map(|(t, v)| (*t, *v)));
        points.push((to, at(to)));
        Ok(points.windows(2).map(|pair| (pair[1].0 - pair[0].0) * (pair[0].1 + pair[1].1) / 2.0).sum())
    }

    /// Value at time t, by linear interpolation.
    pub fn at(&self, values: &[f64], t: f64) -> f64 {
        let time = self.time();
        let index = time.partition_point(|sample| *sample < t).clamp(1, time.len() - 1);
        let (t0, t1) = (time[index - 1], time[index]);
        if t1 == t0 {
            values[index]
        } else {
            values[index - 1] + (values[index] - values[index - 1]) * (t - t0) / (t1 - t0)
        }
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    fn ramp() -> Waveforms {
        // 0 to 1 V over 1 ns, starting at 1 ns, then back down from 3 ns to 4 ns
        Waveforms::parse(
            "ramp.txt",
            "time v(a) i(v1)\n0 0 1\n1e-9 0 1\n2e-9 1 1\n3e-9 1 1\n4e-9 0 1\n5e-9 0 1\n",
        )
        .unwrap()
    }

    #[test]
    fn crossings_interpolate() {
        let waves = ramp();
        let a = waves.column("V(A)").unwrap();
        assert!((waves.crossing(a, 0.5, Edge::Rise, 0.0, 5e-9).unwrap() - 1.5e-9).abs() < 1e-18);
        assert!((waves.crossing(a, 0.2, Edge::Fall, 0.0, 5e-9).unwrap() - 3.8e-9).abs() < 1e-18);
    }

    #[test]
    fn a_level_just_past_the_swing_is_not_crossed() {
        let waves = ramp();
        let a = waves.column("v(a)").unwrap();
        assert!(waves.crossing(a, 1.0001, Edge::Rise, 0.0, 5e-9).is_none());
        assert!(waves.crossing(a, 0.9999, Edge::Rise, 0.0, 5e-9).is_some());
    }

    #[test]
    fn crossing_outside_the_window_is_not_found() {
        let waves = ramp();
        let a = waves.column("v(a)").unwrap();
        assert!(waves.crossing(a, 0.5, Edge::Rise, 1.6e-9, 5e-9).is_none());
        assert!(waves.crossing(a, 0.5, Edge::Rise, 0.0, 1.4e-9).is_none());
    }

    #[test]
    fn last_crossing_takes_the_later_of_two() {
        let waves = Waveforms::parse("g.txt", "time v(y)\n0 0\n1 1\n2 0\n3 1\n").unwrap();
        let y = waves.column("v(y)").unwrap();
        assert_eq!(waves.last_crossing(y, 0.5, Edge::Rise, 0.0, 3.0), Some(2.5));
        assert_eq!(waves.crossing(y, 0.5, Edge::Rise, 0.0, 3.0), Some(0.5));
    }

    #[test]
    fn integral_over_part_of_a_sample() {
        let waves = ramp();
        let i = waves.column("i(v1)").unwrap();
        assert!((waves.integral(i, 0.5e-9, 4.25e-9).unwrap() - 3.75e-9).abs() < 1e-20);
        assert!(waves.integral(i, 0.0, 6e-9).is_err());
    }

    #[test]
    fn garbled_files_are_refused() {
        for (text, message) in [
            ("", "no waveforms"),
            ("v(a) time\n0 0\n1 1\n", "time"),
            ("time v(a)\n0 0\n1\n", "1 values for 2 columns"),
            ("time v(a)\n0 0\n1 x\n", "not a number"),
            ("time v(a)\n0 0\n1 nan\n", "not a number"),
            ("time v(a)\n0 0\n", "fewer than two"),
            ("time v(a)\n1 0\n0 1\n", "backwards"),
        ] {
            let error = Waveforms::parse("w.txt", text).unwrap_err();
            assert!(error.to_string().contains(message), "{error}");
        }
        assert!(ramp().column("v(b)").is_err());
    }
}
