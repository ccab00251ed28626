use std::fmt;
use std::fs;
use std::ops::{Add, Div, Mul, Neg, Sub};
use std::path::Path;

use crate::command::fail;
pub use crate::command::{Error, Result};

/// The files that bench/decks/ota.sp writes in its run folder, one for each
/// AC run: a differential series voltage at the OTA's outputs, a
/// differential shunt current there, and the supply alone.
pub const VOLTAGE_RUN: &str = "ota_voltage.data";
pub const CURRENT_RUN: &str = "ota_current.data";
pub const SUPPLY_RUN: &str = "ota_supply.data";

/// The vectors of every file, in the order of the deck's wrdata lines. The
/// OTA's own pins are ota_outp, ota_outn, inp and inn. vinject carries the
/// current out of an OTA output, and vload the current into its load.
pub const VECTORS: [&str; 11] = [
    "v(ota_outp)",
    "v(ota_outn)",
    "v(outp)",
    "v(outn)",
    "v(inp)",
    "v(inn)",
    "i(vinject_p)",
    "i(vinject_n)",
    "i(vload_p)",
    "i(vload_n)",
    "v(vdd)",
];

/// The open-loop gain is read above the servo's pole, which lies below 1 Hz.
pub const GAIN_HZ: f64 = 10.0;

pub const SUPPLY_HZ: f64 = 1e6;

/// The smallest differential supply gain that the files resolve, as a share
/// of the supply's common-mode gain at the OTA's outputs. Each voltage has 15
/// digits, and an exactly symmetric netlist leaves only their rounding in
/// the difference, or none at all.
pub const SUPPLY_RESOLUTION: f64 = 1e-12;

/// Largest change of the loop gain's phase from one frequency to the next up
/// to the crossing. A larger step cannot be unwrapped without doubt.
pub const PHASE_STEP_DEG: f64 = 90.0;

#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Complex {
    pub re: f64,
    pub im: f64,
}

impl Complex {
    pub const fn new(re: f64, im: f64) -> Complex {
        Complex { re, im }
    }

    pub fn polar(magnitude: f64, degrees: f64) -> Complex {
        let radians = degrees.to_radians();
        Complex::new(magnitude * radians.cos(), magnitude * radians.sin())
    }

    pub fn abs(self) -> f64 {
        self.re.hypot(self.im)
    }

    pub fn db(self) -> f64 {
        20.0 * self.abs().log10()
    }

    pub fn degrees(self) -> f64 {
        self.im.atan2(self.re).to_degrees()
    }

    pub fn is_finite(self) -> bool {
        self.re.is_finite() && self.im.is_finite()
    }
}

impl fmt::Display for Complex {
    fn fmt(&self, f: &mut fmt::Formatter) -> fmt::Result {
        write!(f, "{}{:+}j", self.re, self.im)
    }
}

impl Add for Complex {
    type Output = Complex;
    fn add(self, other: Complex) -> Complex {
        Complex::new(self.re + other.re, self.im + other.im)
    }
}

impl Sub for Complex {
    type Output = Complex;
    fn sub(self, other: Complex) -> Complex {
        Complex::new(self.re - other.re, self.im - other.im)
    }
}

impl Mul for Complex {
    type Output = Complex;
    fn mul(self, other: Complex) -> Complex {
        Complex::new(self.re * other.re - self.im * other.im, self.re * other.im + self.im * other.re)
    }
}

impl Div for Complex {
    type Output = Complex;
    fn div(self, other: Complex) -> Complex {
        let scale = other.re * other.re + other.im * other.im;
        Complex::new((self.re * other.re + self.im * other.im) / scale, (self.im * other.re - self.re * other.im) / scale)
    }
}

impl Neg for Complex {
    type Output = Complex;
    fn neg(self) -> Complex {
        Complex::new(-self.re, -self.im)
    }
}

impl From<f64> for Complex {
    fn from(re: f64) -> Complex {
        Complex::new(re, 0.0)
    }
}

/// The differential quantities of one frequency of a run, P less N.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Point {
    pub output: Complex,
    pub output_common: Complex,
    pub load: Complex,
    pub input: Complex,
    pub output_current: Complex,
    pub load_current: Complex,
    pub supply: Complex,
}

#[derive(Clone, Debug, PartialEq)]
pub struct Run {
    pub frequencies: Vec<f64>,
    pub points: Vec<Point>,
}

/// Reads one file that ngspice's wrdata wrote with wr_singlescale and
/// wr_vecnames: a header of the names, then the frequency and the real and
/// imaginary part of each vector. Anything else in the file is an error.
pub fn parse_run(text: &str, name: &str) -> Result<Run> {
    let mut lines = text.lines().enumerate().filter(|(_, line)| !line.trim().is_empty());
    let Some((_, header)) = lines.next() else {
        return fail(format!("{name} is empty"));
    };

    // the header names every vector twice
    let mut expected = vec!["frequency"];
    expected.extend(VECTORS.iter().flat_map(|vector| [*vector, *vector]));
    let found: Vec<&str> = header.split_whitespace().collect();
    if found != expected {
        return fail(format!("{name}: the header '{}' does not name {}", header.trim(), expected.join(" ")));
    }

    let mut run = Run { frequencies: Vec::new(), points: Vec::new() };
    for (index, line) in lines {
        let number = index + 1;
        let mut values = Vec::with_capacity(expected.len());
        for word in line.split_whitespace() {
            match word.parse::<f64>() {
                Ok(value) if value.is_finite() => values.push(value),
                _ => return fail(format!("{name} line {number}: '{word}' is not a finite number")),
            }
        }
        if values.len() != expected.len() {
            return fail(format!("{name} line {number}: {} values where the header names {}", values.len(), expected.len()));
        }

        let frequency = values[0];
        if frequency <= 0.0 {
            return fail(format!("{name} line {number}: the frequency {frequency} is not positive"));
        }
        if let Some(&last) = run.frequencies.last() {
            if frequency <= last {
                return fail(format!("{name} line {number}: the frequency {frequency} does not follow {last}"));
            }
        }

        let vector = |index: usize| Complex::new(values[1 + 2 * index], values[2 + 2 * index]);
        run.frequencies.push(frequency);
        run.points.push(Point {
            output: vector(0) - vector(1),
            output_common: (vector(0) + vector(1)) / 2.0.into(),
            load: vector(2) - vector(3),
            input: vector(4) - vector(5),
            output_current: vector(6) - vector(7),
            load_current: vector(8) - vector(9),
            supply: vector(10),
        });
    }
    if run.points.len() < 2 {
        return fail(format!("{name} holds {} frequencies, fewer than two", run.points.len()));
    }
    Ok(run)
}

pub fn read_run(folder: &Path, name: &str) -> Result<Run> {
    let path = folder.join(name);
    let text = fs::read_to_string(&path).map_err(|error| Error::File { path: path.clone(), reason: error.to_string() })?;
    parse_run(&text, &path.display().to_string())
}

/// What the three runs give at each frequency.
#[derive(Clone, Debug, PartialEq)]
pub struct Response {
    pub frequencies: Vec<f64>,
    pub loop_gain: Vec<Complex>,
    pub gain: Vec<Complex>,
    pub supply_gain: Vec<Complex>,
    pub supply_floor: Vec<f64>,
}

/// The loop gain by Middlebrook's double injection, and the OTA's gains at
/// its own pins.
///
/// With the series voltage, Tv = -V(OTA outputs) / V(loads), and with the
/// shunt current, Ti = -I(out of the OTA) / I(into the loads), so that
/// T = (Tv Ti - 1) / (Tv + Ti + 2). At its pins the OTA is
/// Vout = A Vin - Z Iout + A_supply Vdd. The two injection runs, with the
/// supply still, give A and Z, and the supply run then gives A_supply, so
/// that neither gain holds the load's current.
pub fn response(voltage: &Run, current: &Run, supply: &Run) -> Result<Response> {
    for (run, name) in [(current, CURRENT_RUN), (supply, SUPPLY_RUN)] {
        let same = run.frequencies.len() == voltage.frequencies.len()
            && run.frequencies.iter().zip(&voltage.frequencies).all(|(a, b)| (a - b).abs() <= 1e-9 * b);
        if !same {
            return fail(format!("{name} does not hold the frequencies of {VOLTAGE_RUN}"));
        }
    }

    let mut response = Response {
        frequencies: voltage.frequencies.clone(),
        loop_gain: vec![],
        gain: vec![],
        supply_gain: vec![],
        supply_floor: vec![],
    };
    for (index, frequency) in voltage.frequencies.iter().enumerate() {
        let (v, i, s) = (voltage.points[index], current.points[index], supply.points[index]);
        let tv = -v.output / v.load;
        let ti = -i.output_current / i.load_current;
        let loop_gain = (tv * ti - 1.0.into()) / (tv + ti + 2.0.into());

        let determinant = v.input * i.output_current - i.input * v.output_current;
        let gain = (v.output * i.output_current - i.output * v.output_current) / determinant;
        let impedance = (i.input * v.output - v.input * i.output) / determinant;
        let supply_gain = (s.output - gain * s.input + impedance * s.output_current) / s.supply;
        let supply_floor = SUPPLY_RESOLUTION * (s.output_common / s.supply).abs();

        // a zero supply gain stands, since its floor is read instead
        let finite = loop_gain.is_finite() && gain.is_finite() && supply_gain.is_finite();
        if !finite || loop_gain.abs() == 0.0 || gain.abs() == 0.0 {
            return fail(format!(
                "at {frequency} Hz the loop gain is {loop_gain}, the gain {gain} and the supply gain {supply_gain}"
            ));
        }
        if !(supply_floor > 0.0 && supply_floor.is_finite()) {
            return fail(format!("the supply moves neither OTA output at {frequency} Hz"));
        }
        response.loop_gain.push(loop_gain);
        response.gain.push(gain);
        response.supply_gain.push(supply_gain);
        response.supply_floor.push(supply_floor);
    }
    Ok(response)
}

/// A value at one frequency, linear in the logarithm of frequency between
/// the two frequencies around it. A frequency outside the curve is an error.
pub fn at(frequencies: &[f64], values: &[f64], frequency: f64, what: &str) -> Result<f64> {
    let first = frequencies.first().copied().unwrap_or(f64::NAN);
    let last = frequencies.last().copied().unwrap_or(f64::NAN);
    if !(first <= frequency && frequency <= last) {
        return fail(format!("{what} is read at {frequency} Hz, outside the runs' {first} Hz to {last} Hz"));
    }
    let index = frequencies.partition_point(|&f| f < frequency);
    if frequencies[index] == frequency {
        return Ok(values[index]);
    }
    let (low, high) = (frequencies[index - 1], frequencies[index]);
    let share = (frequency / low).log10() / (high / low).log10();
    Ok(values[index - 1] + share * (values[index] - values[index - 1]))
}

/// 180 degrees plus the phase of the loop gain where its magnitude first
/// falls through 1, from at or above 1 to below it. Magnitude in dB and the
/// unwrapped phase are both taken as linear in the logarithm of frequency
/// between the two frequencies around the crossing. A later crossing, back
/// up and down again, is not read.
///
/// The phase is unwrapped from the first frequency, where a loop of
/// negative feedback has its phase within 90 degrees of zero. The bench's
/// servo, a single pole below 1 Hz, holds it there, short of -90 degrees at 1 Hz.
pub fn phase_margin(frequencies: &[f64], loop_gain: &[Complex]) -> Result<f64> {
    let Some(first) = loop_gain.first() else {
        return fail("no loop gain to read a phase margin from".to_string());
    };
    if first.degrees().abs() >= 90.0 {
        return fail(format!(
            "the loop gain's phase at {} Hz is {} degrees, not within 90 degrees of zero",
            frequencies[0],
            first.degrees()
        ));
    }

    let mut phase = first.degrees();
    for index in 1..loop_gain.len() {
        let step = (loop_gain[index].degrees() - loop_gain[index - 1].degrees() + 540.0).rem_euclid(360.0) - 180.0;
        if step.abs() > PHASE_STEP_DEG {
            return fail(format!(
                "the loop gain's phase moves by {step} degrees from {} Hz to {} Hz, more than {PHASE_STEP_DEG}",
                frequencies[index - 1],
                frequencies[index]
            ));
        }
        let (above, below) = (loop_gain[index - 1].db(), loop_gain[index].db());
        if above >= 0.0 && below < 0.0 {
            let share = above / (above - below);
            return Ok(180.0 + phase + share * step);
        }
        phase += step;
    }
    fail(format!(
        "the loop gain does not fall through 1 between {} Hz and {} Hz",
        frequencies[0],
        frequencies[frequencies.len() - 1]
    ))
}

#[derive(Clone, Debug, PartialEq)]
pub struct Figures {
    pub dc_gain_db: f64,
    pub pm_deg: f64,
    pub psrr_db: f64,
}

/// The gain over the supply gain in dB, with the supply gain taken as at
/// least its floor, the least that the files resolve.
pub fn rejection_db(gain: Complex, supply_gain: Complex, floor: f64) -> f64 {
    20.0 * (gain.abs() / supply_gain.abs().max(floor)).log10()
}

pub fn figures(response: &Response) -> Result<Figures> {
    let gain_db: Vec<f64> = response.gain.iter().map(|gain| gain.db()).collect();
    let rejection_db: Vec<f64> = (0..response.gain.len())
        .map(|index| rejection_db(response.gain[index], response.supply_gain[index], response.supply_floor[index]))
        .collect();
    Ok(Figures {
        dc_gain_db: at(&response.frequencies, &gain_db, GAIN_HZ, "the open-loop gain")?,
        pm_deg: phase_margin(&response.frequencies, &response.loop_gain)?,
        psrr_db: at(&response.frequencies, &rejection_db, SUPPLY_HZ, "the supply rejection")?,
    })
}

pub fn report(figures: &Figures) -> Vec<(String, f64)> {
    vec![
        ("dc_gain_db".to_string(), figures.dc_gain_db),
        ("pm_deg".to_string(), figures.pm_deg),
        ("psrr_db".to_string(), figures.psrr_db),
    ]
}

/// The figures from the files that the deck wrote in its run folder.
pub fn run(folder: &Path) -> Result<Figures> {
    let voltage = read_run(folder, VOLTAGE_RUN)?;
    let current = read_run(folder, CURRENT_RUN)?;
    let supply = read_run(folder, SUPPLY_RUN)?;
    figures(&response(&voltage, &current, &supply)?)
}

#[cfg(test)]
mod tests {
    use super::*;

    /// A file as the deck writes it, with every vector of a row set to
    /// `value` at its frequency.
    fn file(rows: &[(f64, Complex)]) -> String {
        let mut lines = vec![format!("frequency {}", VECTORS.map(|vector| format!("{vector} {vector}")).join(" "))];
        for (frequency, value) in rows {
            let values = vec![format!("{:e} {:e}", value.re, value.im); VECTORS.len()];
            lines.push(format!("{frequency:e} {}", values.join(" ")));
        }
        lines.join("\n") + "\n"
    }

    fn good() -> String {
        file(&[(1.0, Complex::new(1.0, -0.5)), (10.0, Complex::new(0.5, 0.25))])
    }

    #[test]
    fn a_file_gives_each_differential() {
        let run = parse_run(&good(), "good").unwrap();
        assert_eq!(run.frequencies, [1.0, 10.0]);
        assert_eq!(run.points[0].output, Complex::new(0.0, 0.0));
        assert_eq!(run.points[1].output_common, Complex::new(0.5, 0.25));
        assert_eq!(run.points[1].supply, Complex::new(0.5, 0.25));
    }

    #[test]
    fn a_missing_short_or_garbled_file_is_an_error() {
        let text = good();
        let lines: Vec<&str> = text.lines().collect();
        let cases = [
            (String::new(), "is empty"),
            (lines[0].to_string(), "fewer than two"),
            (text.replacen("v(inp) v(inp) v(inn) v(inn)", "v(inn) v(inn) v(inp) v(inp)", 1), "does not name"),
            (text[..text.len() - 12].to_string(), "values where the header names"),
            (text.replacen("1e0 ", "1e0x ", 1), "not a finite number"),
            (text.replacen("-5e-1", "nan", 1), "'nan' is not a finite number"),
            (text.replacen("-5e-1", "inf", 1), "'inf' is not a finite number"),
            (format!("{}\n{}\n{}\n", lines[0], lines[2], lines[1]), "does not follow"),
            (format!("{}\n{}\n{}\n", lines[0], lines[1], lines[1]), "does not follow"),
            (text.replacen("\n1e0 ", "\n0e0 ", 1), "not positive"),
        ];
        for (text, words) in cases {
            let error = parse_run(&text, "case").unwrap_err().to_string();
            assert!(error.contains(words), "{words}: {error}");
        }
    }

    fn synthetic(frequencies: &[f64], scale: f64) -> Run {
        let value = |re: f64| Complex::new(re * scale, 0.5);
        let point = Point {
            output: value(1.0),
            output_common: value(0.9),
            load: value(-2.0),
            input: value(0.1),
            output_current: value(3.0),
            load_current: value(4.0),
            supply: value(1.0),
        };
        Run { frequencies: frequencies.to_vec(), points: vec![point; frequencies.len()] }
    }

    #[test]
    fn runs_on_other_frequencies_are_refused_just_past_a_part_in_1e9() {
        let voltage = synthetic(&[GAIN_HZ, SUPPLY_HZ], 1.0);
        let supply = synthetic(&[GAIN_HZ, SUPPLY_HZ], 3.0);
        let inside = synthetic(&[GAIN_HZ * (1.0 + 0.5e-9), SUPPLY_HZ], 2.0);
        assert!(response(&voltage, &inside, &supply).is_ok());

        for frequencies in [vec![GAIN_HZ * (1.0 + 2e-9), SUPPLY_HZ], vec![GAIN_HZ, SUPPLY_HZ * (1.0 - 2e-9)], vec![GAIN_HZ]] {
            let error = response(&voltage, &synthetic(&frequencies, 2.0), &supply).unwrap_err();
            assert!(error.to_string().contains("does not hold the frequencies"), "{error}");
        }
    }

    #[test]
    fn gain_and_rejection_read_at_and_just_past_the_ends_of_the_runs() {
        let values = [1.0, 2.0, 6.0];
        let frequencies = [GAIN_HZ, 100.0, SUPPLY_HZ];
        assert_eq!(at(&frequencies, &values, GAIN_HZ, "x").unwrap(), 1.0);
        assert_eq!(at(&frequencies, &values, SUPPLY_HZ, "x").unwrap(), 6.0);
        assert!((at(&frequencies, &values, 1e4, "x").unwrap() - 4.0).abs() < 1e-12);

        let later = [GAIN_HZ * (1.0 + 1e-9), 100.0, SUPPLY_HZ];
        assert!(at(&later, &values, GAIN_HZ, "x").unwrap_err().to_string().contains("outside"));
        let earlier = [GAIN_HZ, 100.0, SUPPLY_HZ * (1.0 - 1e-9)];
        assert!(at(&earlier, &values, SUPPLY_HZ, "x").unwrap_err().to_string().contains("outside"));
    }

    /// A grid of 40 points a decade from 1 Hz to 1 GHz.
    fn grid() -> Vec<f64> {
        (0..=360).map(|index| 10f64.powf(index as f64 / 40.0)).collect()
    }

    #[test]
    fn phase_margin_of_two_poles_against_the_closed_form() {
        let (dc, first, second) = (1000.0, 1e5, 2e8);
        let frequencies = grid();
        let gains: Vec<Complex> = frequencies
            .iter()
            .map(|f| Complex::from(dc) / (Complex::new(1.0, f / first) * Complex::new(1.0, f / second)))
            .collect();

        // |T| = 1 where (1 + x^2)(1 + y^2) = dc^2, solved for f^2
        let (a, b) = (1.0 / (first * first), 1.0 / (second * second));
        let squared = (-(a + b) + ((a + b).powi(2) - 4.0 * a * b * (1.0 - dc * dc)).sqrt()) / (2.0 * a * b);
        let crossing = squared.sqrt();
        let expected = 180.0 - (crossing / first).atan().to_degrees() - (crossing / second).atan().to_degrees();

        let found = phase_margin(&frequencies, &gains).unwrap();
        assert!((found - expected).abs() < 0.05, "{found} against {expected}");
    }

    /// A loop gain from magnitudes and phases in degrees, one a frequency.
    fn curve(points: &[(f64, f64)]) -> (Vec<f64>, Vec<Complex>) {
        let frequencies = (0..points.len()).map(|index| 10f64.powi(index as i32)).collect();
        (frequencies, points.iter().map(|&(magnitude, degrees)| Complex::polar(magnitude, degrees)).collect())
    }

    #[test]
    fn the_first_falling_crossing_is_read_in_both_orders() {
        // down through 1 at phase -100, back up, and down again at -150
        let (frequencies, gains) =
            curve(&[(100.0, -10.0), (10.0, -60.0), (2.0, -100.0), (0.5, -100.0), (2.0, -150.0), (0.5, -150.0)]);
        assert!((phase_margin(&frequencies, &gains).unwrap() - 80.0).abs() < 1e-9);

        let (frequencies, gains) =
            curve(&[(100.0, -10.0), (10.0, -80.0), (2.0, -150.0), (0.5, -150.0), (2.0, -100.0), (0.5, -100.0)]);
        assert!((phase_margin(&frequencies, &gains).unwrap() - 30.0).abs() < 1e-9);

        // a curve that starts under 1 is read where it first falls
        let (frequencies, gains) = curve(&[(0.5, -10.0), (2.0, -60.0), (0.5, -120.0)]);
        assert!((phase_margin(&frequencies, &gains).unwrap() - 90.0).abs() < 1e-9);
    }

    #[test]
    fn a_loop_gain_that_does_not_fall_through_1_is_an_error() {
        let (frequencies, gains) = curve(&[(100.0, -10.0), (10.0, -90.0), (0.999, -120.0)]);
        assert!(phase_margin(&frequencies, &gains).is_ok());

        let (frequencies, gains) = curve(&[(100.0, -10.0), (10.0, -90.0), (1.001, -120.0)]);
        let error = phase_margin(&frequencies, &gains).unwrap_err().to_string();
        assert!(error.contains("does not fall through 1"), "{error}");
    }

    #[test]
    fn the_crossing_interpolates_in_db_and_keeps_an_unwrapped_phase() {
        // 20 dB above and below, so halfway, where the phase has passed -180
        let (frequencies, gains) = curve(&[(100.0, -10.0), (30.0, -90.0), (10.0, -175.0), (0.1, 165.0)]);
        assert!((phase_margin(&frequencies, &gains).unwrap() + 5.0).abs() < 1e-9);
    }

    #[test]
    fn the_first_phase_and_each_step_just_inside_and_just_past_their_limits() {
        for (first, good) in [(89.9, true), (-89.9, true), (90.1, false), (-90.1, false)] {
            let (frequencies, gains) = curve(&[(100.0, first), (0.5, first)]);
            let result = phase_margin(&frequencies, &gains);
            assert_eq!(result.is_ok(), good, "{first}: {result:?}");
        }
        for (step, good) in [(89.9, true), (-89.9, true), (90.1, false), (-90.1, false)] {
            let (frequencies, gains) = curve(&[(100.0, 0.0), (10.0, step), (0.5, step)]);
            let result = phase_margin(&frequencies, &gains);
            assert_eq!(result.is_ok(), good, "{step}: {result:?}");
        }
    }

    #[test]
    fn the_supply_gain_is_at_least_its_floor_in_both_orders() {
        let gain = Complex::new(0.0, 1000.0);
        assert!((rejection_db(gain, Complex::new(0.01, 0.0), 1e-12) - 100.0).abs() < 1e-9);
        assert!((rejection_db(gain, Complex::new(1e-12, 0.0), 0.01) - 100.0).abs() < 1e-9);
        assert!((rejection_db(gain, Complex::new(0.0, 0.0), 0.01) - 100.0).abs() < 1e-9);
    }
}
